# Limits at tt

Written by icpadlimits.flow from the toggle runs of this build at corner tt (tt, vdd 1.2 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

Each cell's section gives its toggle rate against load, its pad limits and the sources of its layer inputs. Rates are in toggles per us here and in toggles per ns in the Liberty's em_max_toggle_rate tables.

## Terms

| Term | Meaning |
|---|---|
| toggle rate | transitions of the pad per us. A toggle is one transition, so a square wave of frequency f toggles at 2f. The Liberty writes the same rates per ns. |
| average limit | the highest toggle rate at which every unidirectional segment meets its electromigration limit on its average current. |
| RMS limit | the highest toggle rate at which every bidirectional segment meets its Joule bound on its RMS current. |
| settling limit | the highest toggle rate at which the pad still comes within 10% of its rail within half a period. |
| lowest | the least of the three limits of a load, which the plots draw. |
| binding | the segment that reaches its limit first at that load, or settling. |
| segment name | the clamp (p for the PMOS pull-up, n for the NMOS pull-down), then c and the pad column of a drain strap or s and the index of a source strap, then r and the row where the clamp has more than one, then the net and the piece (cont, m1, via1, m2, m2_below, via2). pad_bar_m2 is the pad pin's bar. segments_CORNER.csv gives each segment's branch, layer, width and length. |
| use | a segment's current over its limit: the average current over the electromigration limit on a unidirectional segment, the RMS current over the Joule bound on a bidirectional one. A use of 1 or less meets the limit. |
| settled edges | the entry scales the charge of edges that reach the full swing, valid where the pad comes within 1% of its rail within half a period at that rate. |
| direct runs | the entry comes from square-wave runs at that rate, where the pad settles to 10% of its rail but not to 1%. |
| bound | the entry is the settled-edge rate, because the pad no longer settles to 10% of its rail at that rate or the use stays below 0.99 at the settling rate. An edge cut short carries less charge than a settled one, so a bound lies below the true limit, on the safe side. |

## sg13g2_IOPadOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 609.1 | p_c0_r0_pad_m2 | bound | 928.7 | n_c0_pad_m2 | bound | 491.2 | 491.2 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 662.3 | n_c0_pad_m2 | bound | 411 | 411 | settling |
| 1.96 | 336.9 | p_c0_r0_pad_m2 | bound | 472.7 | n_c0_pad_m2 | bound | 334.5 | 334.5 | settling |
| 2.744 | 258.5 | p_c0_r0_pad_m2 | direct runs | 337.6 | n_c0_pad_m2 | bound | 265.4 | 258.5 | p_c0_r0_pad_m2 |
| 3.842 | 187.4 | p_c0_r0_pad_m2 | direct runs | 241.2 | n_c0_pad_m2 | bound | 205.9 | 187.4 | p_c0_r0_pad_m2 |
| 5.378 | 135.3 | p_c0_r0_pad_m2 | direct runs | 172.3 | n_c0_pad_m2 | bound | 156.7 | 135.3 | p_c0_r0_pad_m2 |
| 7.53 | 97.39 | p_c0_r0_pad_m2 | direct runs | 123.1 | n_c0_pad_m2 | bound | 117.4 | 97.39 | p_c0_r0_pad_m2 |
| 10.54 | 69.96 | p_c0_r0_pad_m2 | direct runs | 87.93 | n_c0_pad_m2 | bound | 86.89 | 69.96 | p_c0_r0_pad_m2 |
| 14.76 | 50.18 | p_c0_r0_pad_m2 | direct runs | 62.82 | n_c0_pad_m2 | bound | 63.72 | 50.18 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9921, 15.05 pF fails; rounded down by 2% |
| max_transition | 13.29 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.977 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1204 | p_c3_r0_pad_m2 | bound | 8277 | n_c0_pad_m2 | bound | 616.8 | 616.8 | settling |
| 1.4 | 1061 | p_c0_r0_pad_m2 | bound | 5078 | n_c0_pad_m2 | bound | 574.5 | 574.5 | settling |
| 1.96 | 903.6 | p_c3_r0_pad_m2 | bound | 3147 | n_c0_pad_m2 | bound | 527.4 | 527.4 | settling |
| 2.744 | 742.8 | p_c3_r0_pad_m2 | bound | 1985 | n_c0_pad_m2 | bound | 475.3 | 475.3 | settling |
| 3.842 | 590.3 | p_c3_r0_pad_m2 | bound | 1281 | n_c3_pad_m2 | bound | 419.2 | 419.2 | settling |
| 5.378 | 455.6 | p_c0_r0_pad_m2 | bound | 845.4 | n_c3_pad_m2 | bound | 360.4 | 360.4 | settling |
| 7.53 | 343.5 | p_c0_r0_pad_m2 | bound | 569.4 | n_c3_pad_m2 | bound | 301.8 | 301.8 | settling |
| 10.54 | 254.6 | p_c0_r0_pad_m2 | bound | 389.8 | n_c0_pad_m2 | bound | 246 | 246 | settling |
| 14.76 | 195.5 | p_c3_r0_pad_m2 | direct runs | 270.1 | n_c0_pad_m2 | bound | 195.5 | 195.5 | p_c3_r0_pad_m2 |
| 20.66 | 141.4 | p_c3_r0_pad_m2 | direct runs | 188.9 | n_c0_pad_m2 | bound | 151.9 | 141.4 | p_c3_r0_pad_m2 |
| 28.93 | 101.9 | p_c0_r0_pad_m2 | direct runs | 132.9 | n_c0_pad_m2 | bound | 115.7 | 101.9 | p_c0_r0_pad_m2 |
| 40.5 | 73.15 | p_c3_r0_pad_m2 | direct runs | 93.95 | n_c0_pad_m2 | bound | 86.84 | 73.15 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.02 pF | secant steps with direct runs: 29.62 pF passes at a use of 0.9984, 30.21 pF fails; rounded down by 2% |
| max_transition | 6.72 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.983 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 854.6 | p_c0_r0_pad_m2 | bound | 3.33e+04 | n_c0_pad_m2 | bound | 533.1 | 533.1 | settling |
| 1.4 | 821.2 | p_c0_r0_pad_m2 | bound | 1.985e+04 | n_c0_pad_m2 | bound | 525.4 | 525.4 | settling |
| 1.96 | 776.4 | p_c0_r0_pad_m2 | bound | 1.176e+04 | n_c0_pad_m2 | bound | 498 | 498 | settling |
| 2.744 | 718.4 | p_c0_r0_pad_m2 | bound | 6969 | n_c0_pad_m2 | bound | 463.5 | 463.5 | settling |
| 3.842 | 647 | p_c0_r0_pad_m2 | bound | 4149 | n_c0_pad_m2 | bound | 426.5 | 426.5 | settling |
| 5.378 | 564.1 | p_c0_r0_pad_m2 | bound | 2497 | n_c0_pad_m2 | bound | 386.8 | 386.8 | settling |
| 7.53 | 474.7 | p_c0_r0_pad_m2 | bound | 1529 | n_c0_pad_m2 | bound | 344.8 | 344.8 | settling |
| 10.54 | 385.2 | p_c0_r0_pad_m2 | bound | 959.3 | n_c0_pad_m2 | bound | 301.1 | 301.1 | settling |
| 14.76 | 302.4 | p_c0_r0_pad_m2 | bound | 618.1 | n_c0_pad_m2 | bound | 256.7 | 256.7 | settling |
| 20.66 | 230.8 | p_c0_r0_pad_m2 | bound | 408.4 | n_c0_pad_m2 | bound | 213.2 | 213.2 | settling |
| 28.93 | 172.4 | p_c0_r0_pad_m2 | bound | 275.6 | n_c0_pad_m2 | bound | 172.6 | 172.4 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.86 pF | secant steps with direct runs: 22.31 pF passes at a use of 0.9788, 22.75 pF fails; rounded down by 2% |
| max_transition | 2.926 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.878 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadTriOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.11 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 614.3 | p_c0_r0_pad_m2 | bound | 922.1 | n_c0_pad_m2 | bound | 484.3 | 484.3 | settling |
| 1.4 | 458.2 | p_c0_r0_pad_m2 | bound | 659 | n_c0_pad_m2 | bound | 406.1 | 406.1 | settling |
| 1.96 | 337.9 | p_c0_r0_pad_m2 | bound | 471.1 | n_c0_pad_m2 | bound | 331.3 | 331.3 | settling |
| 2.744 | 259.1 | p_c0_r0_pad_m2 | direct runs | 336.8 | n_c0_pad_m2 | bound | 263.4 | 259.1 | p_c0_r0_pad_m2 |
| 3.842 | 187.7 | p_c0_r0_pad_m2 | direct runs | 240.8 | n_c0_pad_m2 | bound | 204.6 | 187.7 | p_c0_r0_pad_m2 |
| 5.378 | 135.4 | p_c0_r0_pad_m2 | direct runs | 172.1 | n_c0_pad_m2 | bound | 156 | 135.4 | p_c0_r0_pad_m2 |
| 7.53 | 97.46 | p_c0_r0_pad_m2 | direct runs | 123 | n_c0_pad_m2 | bound | 117 | 97.46 | p_c0_r0_pad_m2 |
| 10.54 | 70 | p_c0_r0_pad_m2 | direct runs | 87.88 | n_c0_pad_m2 | bound | 86.67 | 70 | p_c0_r0_pad_m2 |
| 14.76 | 50.19 | p_c0_r0_pad_m2 | direct runs | 62.79 | n_c0_pad_m2 | bound | 63.6 | 50.19 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9918, 15.05 pF fails; rounded down by 2% |
| max_transition | 13.29 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.976 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadTriOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1598 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1280 | p_c3_r0_pad_m2 | bound | 8081 | n_c3_pad_m2 | bound | 606.2 | 606.2 | settling |
| 1.4 | 1116 | p_c3_r0_pad_m2 | bound | 4971 | n_c0_pad_m2 | bound | 565.2 | 565.2 | settling |
| 1.96 | 940.6 | p_c3_r0_pad_m2 | bound | 3091 | n_c3_pad_m2 | bound | 519.6 | 519.6 | settling |
| 2.744 | 765.3 | p_c0_r0_pad_m2 | bound | 1957 | n_c3_pad_m2 | bound | 469 | 469 | settling |
| 3.842 | 602.9 | p_c0_r0_pad_m2 | bound | 1267 | n_c3_pad_m2 | bound | 414.1 | 414.1 | settling |
| 5.378 | 462.1 | p_c3_r0_pad_m2 | bound | 839.3 | n_c3_pad_m2 | bound | 356.7 | 356.7 | settling |
| 7.53 | 346.7 | p_c0_r0_pad_m2 | bound | 566.7 | n_c3_pad_m2 | bound | 299.1 | 299.1 | settling |
| 10.54 | 256 | p_c0_r0_pad_m2 | bound | 388.6 | n_c0_pad_m2 | bound | 244.2 | 244.2 | settling |
| 14.76 | 186.9 | p_c3_r0_pad_m2 | bound | 269.6 | n_c0_pad_m2 | bound | 194.4 | 186.9 | p_c3_r0_pad_m2 |
| 20.66 | 141.8 | p_c0_r0_pad_m2 | direct runs | 188.6 | n_c3_pad_m2 | bound | 151.2 | 141.8 | p_c0_r0_pad_m2 |
| 28.93 | 102 | p_c3_r0_pad_m2 | direct runs | 132.8 | n_c3_pad_m2 | bound | 115.4 | 102 | p_c3_r0_pad_m2 |
| 40.5 | 73.23 | p_c0_r0_pad_m2 | direct runs | 93.9 | n_c3_pad_m2 | bound | 86.62 | 73.23 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.08 pF | secant steps with direct runs: 29.67 pF passes at a use of 0.9985, 30.26 pF fails; rounded down by 2% |
| max_transition | 6.732 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.984 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadTriOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2179 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 899.1 | p_c0_r0_pad_m2 | bound | 3.288e+04 | n_c0_pad_m2 | bound | 516.4 | 516.4 | settling |
| 1.4 | 861.5 | p_c0_r0_pad_m2 | bound | 1.958e+04 | n_c0_pad_m2 | bound | 508.9 | 508.9 | settling |
| 1.96 | 811.5 | p_c0_r0_pad_m2 | bound | 1.16e+04 | n_c0_pad_m2 | bound | 491.2 | 491.2 | settling |
| 2.744 | 747.4 | p_c0_r0_pad_m2 | bound | 6874 | n_c0_pad_m2 | bound | 457.6 | 457.6 | settling |
| 3.842 | 669.3 | p_c0_r0_pad_m2 | bound | 4096 | n_c0_pad_m2 | bound | 421.4 | 421.4 | settling |
| 5.378 | 580.1 | p_c0_r0_pad_m2 | bound | 2469 | n_c0_pad_m2 | bound | 382.5 | 382.5 | settling |
| 7.53 | 485.1 | p_c0_r0_pad_m2 | bound | 1515 | n_c0_pad_m2 | bound | 341.4 | 341.4 | settling |
| 10.54 | 391.4 | p_c0_r0_pad_m2 | bound | 952.4 | n_c0_pad_m2 | bound | 298.5 | 298.5 | settling |
| 14.76 | 305.7 | p_c0_r0_pad_m2 | bound | 614.9 | n_c0_pad_m2 | bound | 254.8 | 254.8 | settling |
| 20.66 | 232.5 | p_c0_r0_pad_m2 | bound | 407 | n_c0_pad_m2 | bound | 211.9 | 211.9 | settling |
| 28.93 | 173.2 | p_c0_r0_pad_m2 | bound | 275 | n_c0_pad_m2 | bound | 171.8 | 171.8 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.86 pF | secant steps with direct runs: 22.31 pF passes at a use of 0.9839, 22.75 pF fails; rounded down by 2% |
| max_transition | 2.926 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.873 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadInOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1281 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 605.1 | p_c0_r0_pad_m2 | bound | 906.7 | n_c0_pad_m2 | bound | 480.1 | 480.1 | settling |
| 1.4 | 453 | p_c0_r0_pad_m2 | bound | 651 | n_c0_pad_m2 | bound | 403.2 | 403.2 | settling |
| 1.96 | 335 | p_c0_r0_pad_m2 | bound | 466.9 | n_c0_pad_m2 | bound | 329.3 | 329.3 | settling |
| 2.744 | 257.6 | p_c0_r0_pad_m2 | direct runs | 334.6 | n_c0_pad_m2 | bound | 262.1 | 257.6 | p_c0_r0_pad_m2 |
| 3.842 | 186.9 | p_c0_r0_pad_m2 | direct runs | 239.7 | n_c0_pad_m2 | bound | 203.9 | 186.9 | p_c0_r0_pad_m2 |
| 5.378 | 135 | p_c0_r0_pad_m2 | direct runs | 171.5 | n_c0_pad_m2 | bound | 155.5 | 135 | p_c0_r0_pad_m2 |
| 7.53 | 97.24 | p_c0_r0_pad_m2 | direct runs | 122.7 | n_c0_pad_m2 | bound | 116.7 | 97.24 | p_c0_r0_pad_m2 |
| 10.54 | 69.88 | p_c0_r0_pad_m2 | direct runs | 87.73 | n_c0_pad_m2 | bound | 86.54 | 69.88 | p_c0_r0_pad_m2 |
| 14.76 | 50.14 | p_c0_r0_pad_m2 | direct runs | 62.72 | n_c0_pad_m2 | bound | 63.53 | 50.14 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9928, 15.05 pF fails; rounded down by 2% |
| max_transition | 13.31 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.977 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadInOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1779 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1273 | p_c0_r0_pad_m2 | bound | 7904 | n_c3_pad_m2 | bound | 604.4 | 604.4 | settling |
| 1.4 | 1111 | p_c3_r0_pad_m2 | bound | 4894 | n_c0_pad_m2 | bound | 563.9 | 563.9 | settling |
| 1.96 | 936.5 | p_c0_r0_pad_m2 | bound | 3058 | n_c3_pad_m2 | bound | 518.4 | 518.4 | settling |
| 2.744 | 762.5 | p_c0_r0_pad_m2 | bound | 1943 | n_c3_pad_m2 | bound | 468 | 468 | settling |
| 3.842 | 601 | p_c0_r0_pad_m2 | bound | 1261 | n_c3_pad_m2 | bound | 413.5 | 413.5 | settling |
| 5.378 | 461 | p_c3_r0_pad_m2 | bound | 836.4 | n_c0_pad_m2 | bound | 356.2 | 356.2 | settling |
| 7.53 | 346 | p_c3_r0_pad_m2 | bound | 565.3 | n_c0_pad_m2 | bound | 298.8 | 298.8 | settling |
| 10.54 | 255.6 | p_c3_r0_pad_m2 | bound | 387.9 | n_c3_pad_m2 | bound | 243.9 | 243.9 | settling |
| 14.76 | 186.7 | p_c3_r0_pad_m2 | bound | 269.2 | n_c3_pad_m2 | bound | 194.2 | 186.7 | p_c3_r0_pad_m2 |
| 20.66 | 141.7 | p_c0_r0_pad_m2 | direct runs | 188.4 | n_c3_pad_m2 | bound | 151.1 | 141.7 | p_c0_r0_pad_m2 |
| 28.93 | 102 | p_c0_r0_pad_m2 | direct runs | 132.7 | n_c0_pad_m2 | bound | 115.3 | 102 | p_c0_r0_pad_m2 |
| 40.5 | 73.2 | p_c0_r0_pad_m2 | direct runs | 93.86 | n_c3_pad_m2 | bound | 86.58 | 73.2 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.06 pF | secant steps with direct runs: 29.65 pF passes at a use of 0.9985, 30.25 pF fails; rounded down by 2% |
| max_transition | 6.732 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.983 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

## sg13g2_IOPadInOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2361 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 897.7 | p_c0_r0_pad_m2 | bound | 3.21e+04 | n_c0_pad_m2 | bound | 516.1 | 516.1 | settling |
| 1.4 | 860.1 | p_c0_r0_pad_m2 | bound | 1.924e+04 | n_c0_pad_m2 | bound | 508.5 | 508.5 | settling |
| 1.96 | 810.2 | p_c0_r0_pad_m2 | bound | 1.145e+04 | n_c0_pad_m2 | bound | 490.5 | 490.5 | settling |
| 2.744 | 746.2 | p_c0_r0_pad_m2 | bound | 6812 | n_c0_pad_m2 | bound | 457.1 | 457.1 | settling |
| 3.842 | 668.3 | p_c0_r0_pad_m2 | bound | 4070 | n_c0_pad_m2 | bound | 420.9 | 420.9 | settling |
| 5.378 | 579.3 | p_c0_r0_pad_m2 | bound | 2458 | n_c0_pad_m2 | bound | 382.2 | 382.2 | settling |
| 7.53 | 484.5 | p_c0_r0_pad_m2 | bound | 1511 | n_c0_pad_m2 | bound | 341.2 | 341.2 | settling |
| 10.54 | 391 | p_c0_r0_pad_m2 | bound | 950.5 | n_c0_pad_m2 | bound | 298.3 | 298.3 | settling |
| 14.76 | 305.5 | p_c0_r0_pad_m2 | bound | 614 | n_c0_pad_m2 | bound | 254.6 | 254.6 | settling |
| 20.66 | 232.3 | p_c0_r0_pad_m2 | bound | 406.6 | n_c0_pad_m2 | bound | 211.8 | 211.8 | settling |
| 28.93 | 173.1 | p_c0_r0_pad_m2 | bound | 274.8 | n_c0_pad_m2 | bound | 171.7 | 171.7 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.86 pF | secant steps with direct runs: 22.31 pF passes at a use of 0.9842, 22.75 pF fails; rounded down by 2% |
| max_transition | 2.928 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.873 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied. The segment tables report the peak currents.

### Sources of the limits

| Layer | Input | Source |
|---|---|---|
| Cont | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXCNT |
| Cont | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RCM1NSD and RCM1PSD |
| Metal1 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM1 and JMAXM1 |
| Metal1 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET1 |
| Metal1 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET1 |
| Metal1 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET1, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal1 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD0 |
| Metal1 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1SUB, Metal1 to substrate |
| Metal2 | electromigration limit | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), IMAXM2 and JMAXM2 |
| Metal2 | sheet resistance | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, RSMET2 |
| Metal2 | temperature coefficient | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, TC1RSMET2 |
| Metal2 | line width delta | SG13G2 Process Specification, Rev. 1.2, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, DWMET2, with the width convention of section 4 Attachment A: Measurement Conditions, A.i |
| Metal2 | dielectric column | SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TILD1 |
| Metal2 | area capacitance | SG13G2 Process Specification, Rev. 1.2, section 2.17 Parasitic Capacitances, CAMET1/2, Metal1 to Metal2 |
| Via1 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA1 |
| Via1 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA1 |
| Via2 | current limit a cut | SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), JMAXVIA2 |
| Via2 | resistance a cut | SG13G2 Process Specification, Rev. 1.2, section 2.14 Contact & Via Resistances, RVIA2 |
| all | oxide thermal conductivity | CRC Handbook of Chemistry and Physics, section 12, table Thermal Conductivity of Glasses, vitreous silica at 50 C |
| all | allowed Joule temperature rise | icpadlimits specification, section Joule heating |

