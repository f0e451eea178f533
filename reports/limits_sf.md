# Limits at sf

Written by icpadlimits.flow from the toggle runs of this build at corner sf (sf, vdd 1.2 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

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
| 1 | 609.1 | p_c0_r0_pad_m2 | bound | 923 | n_c0_pad_m2 | bound | 497.3 | 497.3 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 657.9 | n_c0_pad_m2 | bound | 420 | 420 | settling |
| 1.96 | 336.9 | p_c0_r0_pad_m2 | bound | 469.4 | n_c0_pad_m2 | bound | 345 | 336.9 | p_c0_r0_pad_m2 |
| 2.744 | 256.2 | p_c0_r0_pad_m2 | direct runs | 335.1 | n_c0_pad_m2 | bound | 276 | 256.2 | p_c0_r0_pad_m2 |
| 3.842 | 185.9 | p_c0_r0_pad_m2 | direct runs | 239.3 | n_c0_pad_m2 | bound | 214.5 | 185.9 | p_c0_r0_pad_m2 |
| 5.378 | 134.4 | p_c0_r0_pad_m2 | direct runs | 170.9 | n_c0_pad_m2 | bound | 162.7 | 134.4 | p_c0_r0_pad_m2 |
| 7.53 | 96.78 | p_c0_r0_pad_m2 | direct runs | 122.1 | n_c0_pad_m2 | bound | 121.6 | 96.78 | p_c0_r0_pad_m2 |
| 10.54 | 69.55 | p_c0_r0_pad_m2 | direct runs | 87.23 | n_c0_pad_m2 | bound | 89.81 | 69.55 | p_c0_r0_pad_m2 |
| 14.76 | 49.89 | p_c0_r0_pad_m2 | direct runs | 62.31 | n_c0_pad_m2 | bound | 65.75 | 49.89 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9966, 15.05 pF fails; rounded down by 2% |
| max_transition | 12.82 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.981 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 1234 | p_c3_r0_pad_m2 | bound | 8221 | n_c0_pad_m2 | bound | 598.8 | 598.8 | settling |
| 1.4 | 1083 | p_c0_r0_pad_m2 | bound | 5038 | n_c0_pad_m2 | bound | 560 | 560 | settling |
| 1.96 | 919.2 | p_c3_r0_pad_m2 | bound | 3122 | n_c0_pad_m2 | bound | 517 | 517 | settling |
| 2.744 | 752.6 | p_c3_r0_pad_m2 | bound | 1970 | n_c0_pad_m2 | bound | 469.4 | 469.4 | settling |
| 3.842 | 596 | p_c3_r0_pad_m2 | bound | 1272 | n_c0_pad_m2 | bound | 417.5 | 417.5 | settling |
| 5.378 | 458.6 | p_c0_r0_pad_m2 | bound | 840.4 | n_c3_pad_m2 | bound | 362.5 | 362.5 | settling |
| 7.53 | 345 | p_c0_r0_pad_m2 | bound | 566.1 | n_c0_pad_m2 | bound | 306.6 | 306.6 | settling |
| 10.54 | 255.3 | p_c0_r0_pad_m2 | bound | 387.4 | n_c0_pad_m2 | bound | 252.4 | 252.4 | settling |
| 14.76 | 194.4 | p_c3_r0_pad_m2 | direct runs | 268.4 | n_c3_pad_m2 | bound | 202.4 | 194.4 | p_c3_r0_pad_m2 |
| 20.66 | 140.6 | p_c3_r0_pad_m2 | direct runs | 187.6 | n_c0_pad_m2 | bound | 158.5 | 140.6 | p_c3_r0_pad_m2 |
| 28.93 | 101.3 | p_c3_r0_pad_m2 | direct runs | 132 | n_c0_pad_m2 | bound | 121.7 | 101.3 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 28.84 pF | secant steps with direct runs: 29.43 pF passes at a use of 0.9979, 30.01 pF fails; rounded down by 2% |
| max_transition | 6.426 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 881.5 | p_c0_r0_pad_m2 | bound | 3.36e+04 | n_c0_pad_m2 | bound | 503.9 | 503.9 | settling |
| 1.4 | 846 | p_c0_r0_pad_m2 | bound | 1.996e+04 | n_c0_pad_m2 | bound | 496.4 | 496.4 | settling |
| 1.96 | 798.5 | p_c0_r0_pad_m2 | bound | 1.18e+04 | n_c0_pad_m2 | bound | 481.9 | 481.9 | settling |
| 2.744 | 737.3 | p_c0_r0_pad_m2 | bound | 6966 | n_c0_pad_m2 | bound | 449.8 | 449.8 | settling |
| 3.842 | 662.2 | p_c0_r0_pad_m2 | bound | 4134 | n_c0_pad_m2 | bound | 415.4 | 415.4 | settling |
| 5.378 | 575.5 | p_c0_r0_pad_m2 | bound | 2483 | n_c0_pad_m2 | bound | 378.8 | 378.8 | settling |
| 7.53 | 482.4 | p_c0_r0_pad_m2 | bound | 1519 | n_c0_pad_m2 | bound | 340.1 | 340.1 | settling |
| 10.54 | 390 | p_c0_r0_pad_m2 | bound | 953.2 | n_c0_pad_m2 | bound | 299.5 | 299.5 | settling |
| 14.76 | 305.1 | p_c0_r0_pad_m2 | bound | 614.5 | n_c0_pad_m2 | bound | 257.9 | 257.9 | settling |
| 20.66 | 232.2 | p_c0_r0_pad_m2 | bound | 406.2 | n_c0_pad_m2 | bound | 216.5 | 216.5 | settling |
| 28.93 | 173.1 | p_c0_r0_pad_m2 | bound | 274 | n_c0_pad_m2 | bound | 177.1 | 173.1 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9808, 23.62 pF fails; rounded down by 2% |
| max_transition | 2.961 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.903 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1099 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 613.9 | p_c0_r0_pad_m2 | bound | 917.4 | n_c0_pad_m2 | bound | 491.6 | 491.6 | settling |
| 1.4 | 458 | p_c0_r0_pad_m2 | bound | 655.1 | n_c0_pad_m2 | bound | 415.9 | 415.9 | settling |
| 1.96 | 337.8 | p_c0_r0_pad_m2 | bound | 468 | n_c0_pad_m2 | bound | 340.2 | 337.8 | p_c0_r0_pad_m2 |
| 2.744 | 257.2 | p_c0_r0_pad_m2 | direct runs | 334.4 | n_c0_pad_m2 | bound | 270.5 | 257.2 | p_c0_r0_pad_m2 |
| 3.842 | 186.4 | p_c0_r0_pad_m2 | direct runs | 239 | n_c0_pad_m2 | bound | 210.2 | 186.4 | p_c0_r0_pad_m2 |
| 5.378 | 134.6 | p_c0_r0_pad_m2 | direct runs | 170.8 | n_c0_pad_m2 | bound | 160.2 | 134.6 | p_c0_r0_pad_m2 |
| 7.53 | 96.89 | p_c0_r0_pad_m2 | direct runs | 122 | n_c0_pad_m2 | bound | 120.2 | 96.89 | p_c0_r0_pad_m2 |
| 10.54 | 69.6 | p_c0_r0_pad_m2 | direct runs | 87.19 | n_c0_pad_m2 | bound | 89.02 | 69.6 | p_c0_r0_pad_m2 |
| 14.76 | 49.92 | p_c0_r0_pad_m2 | direct runs | 62.29 | n_c0_pad_m2 | bound | 65.32 | 49.92 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9962, 15.05 pF fails; rounded down by 2% |
| max_transition | 12.82 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.980 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1593 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1306 | p_c0_r0_pad_m2 | bound | 8043 | n_c3_pad_m2 | bound | 590.6 | 590.6 | settling |
| 1.4 | 1135 | p_c3_r0_pad_m2 | bound | 4943 | n_c0_pad_m2 | bound | 553 | 553 | settling |
| 1.96 | 953.4 | p_c3_r0_pad_m2 | bound | 3073 | n_c0_pad_m2 | bound | 510.9 | 510.9 | settling |
| 2.744 | 773.3 | p_c0_r0_pad_m2 | bound | 1947 | n_c0_pad_m2 | bound | 464.3 | 464.3 | settling |
| 3.842 | 607.4 | p_c3_r0_pad_m2 | bound | 1261 | n_c3_pad_m2 | bound | 413.4 | 413.4 | settling |
| 5.378 | 464.5 | p_c3_r0_pad_m2 | bound | 835.4 | n_c3_pad_m2 | bound | 359.4 | 359.4 | settling |
| 7.53 | 347.9 | p_c0_r0_pad_m2 | bound | 563.8 | n_c0_pad_m2 | bound | 304.4 | 304.4 | settling |
| 10.54 | 256.6 | p_c0_r0_pad_m2 | bound | 386.4 | n_c0_pad_m2 | bound | 250.9 | 250.9 | settling |
| 14.76 | 195.3 | p_c0_r0_pad_m2 | direct runs | 267.9 | n_c3_pad_m2 | bound | 201.5 | 195.3 | p_c0_r0_pad_m2 |
| 20.66 | 141.1 | p_c0_r0_pad_m2 | direct runs | 187.4 | n_c0_pad_m2 | bound | 158 | 141.1 | p_c0_r0_pad_m2 |
| 28.93 | 101.5 | p_c3_r0_pad_m2 | direct runs | 131.9 | n_c3_pad_m2 | bound | 121.3 | 101.5 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 28.9 pF | secant steps with direct runs: 29.49 pF passes at a use of 0.9981, 30.08 pF fails; rounded down by 2% |
| max_transition | 6.439 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadTriOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.217 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 924.4 | p_c0_r0_pad_m2 | bound | 3.319e+04 | n_c0_pad_m2 | bound | 489.3 | 489.3 | settling |
| 1.4 | 884.8 | p_c0_r0_pad_m2 | bound | 1.971e+04 | n_c0_pad_m2 | bound | 481.9 | 481.9 | settling |
| 1.96 | 832.1 | p_c0_r0_pad_m2 | bound | 1.164e+04 | n_c0_pad_m2 | bound | 469.9 | 469.9 | settling |
| 2.744 | 764.9 | p_c0_r0_pad_m2 | bound | 6877 | n_c0_pad_m2 | bound | 445.3 | 445.3 | settling |
| 3.842 | 683.3 | p_c0_r0_pad_m2 | bound | 4086 | n_c0_pad_m2 | bound | 411.5 | 411.5 | settling |
| 5.378 | 590.5 | p_c0_r0_pad_m2 | bound | 2458 | n_c0_pad_m2 | bound | 375.5 | 375.5 | settling |
| 7.53 | 492.1 | p_c0_r0_pad_m2 | bound | 1507 | n_c0_pad_m2 | bound | 337.4 | 337.4 | settling |
| 10.54 | 395.7 | p_c0_r0_pad_m2 | bound | 947.3 | n_c0_pad_m2 | bound | 297.4 | 297.4 | settling |
| 14.76 | 308.1 | p_c0_r0_pad_m2 | bound | 611.8 | n_c0_pad_m2 | bound | 256.3 | 256.3 | settling |
| 20.66 | 233.7 | p_c0_r0_pad_m2 | bound | 405 | n_c0_pad_m2 | bound | 215.4 | 215.4 | settling |
| 28.93 | 173.8 | p_c0_r0_pad_m2 | bound | 273.5 | n_c0_pad_m2 | bound | 176.3 | 173.8 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9845, 23.62 pF fails; rounded down by 2% |
| max_transition | 2.946 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.898 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.128 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 604.7 | p_c0_r0_pad_m2 | bound | 902.1 | n_c0_pad_m2 | bound | 487.5 | 487.5 | settling |
| 1.4 | 452.8 | p_c0_r0_pad_m2 | bound | 647.1 | n_c0_pad_m2 | bound | 413 | 413 | settling |
| 1.96 | 334.9 | p_c0_r0_pad_m2 | bound | 463.9 | n_c0_pad_m2 | bound | 338.3 | 334.9 | p_c0_r0_pad_m2 |
| 2.744 | 255.7 | p_c0_r0_pad_m2 | direct runs | 332.3 | n_c0_pad_m2 | bound | 269.2 | 255.7 | p_c0_r0_pad_m2 |
| 3.842 | 185.6 | p_c0_r0_pad_m2 | direct runs | 237.9 | n_c0_pad_m2 | bound | 209.4 | 185.6 | p_c0_r0_pad_m2 |
| 5.378 | 134.2 | p_c0_r0_pad_m2 | direct runs | 170.2 | n_c0_pad_m2 | bound | 159.8 | 134.2 | p_c0_r0_pad_m2 |
| 7.53 | 96.67 | p_c0_r0_pad_m2 | direct runs | 121.7 | n_c0_pad_m2 | bound | 119.9 | 96.67 | p_c0_r0_pad_m2 |
| 10.54 | 69.48 | p_c0_r0_pad_m2 | direct runs | 87.04 | n_c0_pad_m2 | bound | 88.89 | 69.48 | p_c0_r0_pad_m2 |
| 14.76 | 49.86 | p_c0_r0_pad_m2 | direct runs | 62.22 | n_c0_pad_m2 | bound | 65.25 | 49.86 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9971, 15.05 pF fails; rounded down by 2% |
| max_transition | 12.84 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.981 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1775 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1298 | p_c0_r0_pad_m2 | bound | 7868 | n_c0_pad_m2 | bound | 589.2 | 589.2 | settling |
| 1.4 | 1130 | p_c3_r0_pad_m2 | bound | 4867 | n_c3_pad_m2 | bound | 551.7 | 551.7 | settling |
| 1.96 | 949.2 | p_c0_r0_pad_m2 | bound | 3040 | n_c3_pad_m2 | bound | 509.9 | 509.9 | settling |
| 2.744 | 770.4 | p_c0_r0_pad_m2 | bound | 1932 | n_c3_pad_m2 | bound | 463.5 | 463.5 | settling |
| 3.842 | 605.5 | p_c0_r0_pad_m2 | bound | 1255 | n_c3_pad_m2 | bound | 412.8 | 412.8 | settling |
| 5.378 | 463.3 | p_c3_r0_pad_m2 | bound | 832.4 | n_c3_pad_m2 | bound | 358.9 | 358.9 | settling |
| 7.53 | 347.2 | p_c0_r0_pad_m2 | bound | 562.5 | n_c3_pad_m2 | bound | 304 | 304 | settling |
| 10.54 | 256.2 | p_c3_r0_pad_m2 | bound | 385.7 | n_c3_pad_m2 | bound | 250.6 | 250.6 | settling |
| 14.76 | 195.2 | p_c0_r0_pad_m2 | direct runs | 267.6 | n_c0_pad_m2 | bound | 201.3 | 195.2 | p_c0_r0_pad_m2 |
| 20.66 | 141 | p_c0_r0_pad_m2 | direct runs | 187.2 | n_c3_pad_m2 | bound | 157.9 | 141 | p_c0_r0_pad_m2 |
| 28.93 | 101.4 | p_c0_r0_pad_m2 | direct runs | 131.8 | n_c3_pad_m2 | bound | 121.2 | 101.4 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 28.88 pF | secant steps with direct runs: 29.47 pF passes at a use of 0.9981, 30.06 pF fails; rounded down by 2% |
| max_transition | 6.438 ns | the pad's 10% to 90% transition at max_capacitance |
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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2352 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 922.9 | p_c0_r0_pad_m2 | bound | 3.24e+04 | n_c0_pad_m2 | bound | 489 | 489 | settling |
| 1.4 | 883.3 | p_c0_r0_pad_m2 | bound | 1.936e+04 | n_c0_pad_m2 | bound | 481.5 | 481.5 | settling |
| 1.96 | 830.8 | p_c0_r0_pad_m2 | bound | 1.15e+04 | n_c0_pad_m2 | bound | 469.5 | 469.5 | settling |
| 2.744 | 763.7 | p_c0_r0_pad_m2 | bound | 6816 | n_c0_pad_m2 | bound | 444.8 | 444.8 | settling |
| 3.842 | 682.3 | p_c0_r0_pad_m2 | bound | 4060 | n_c0_pad_m2 | bound | 411.1 | 411.1 | settling |
| 5.378 | 589.6 | p_c0_r0_pad_m2 | bound | 2447 | n_c0_pad_m2 | bound | 375.2 | 375.2 | settling |
| 7.53 | 491.5 | p_c0_r0_pad_m2 | bound | 1502 | n_c0_pad_m2 | bound | 337.2 | 337.2 | settling |
| 10.54 | 395.3 | p_c0_r0_pad_m2 | bound | 945.4 | n_c0_pad_m2 | bound | 297.3 | 297.3 | settling |
| 14.76 | 307.9 | p_c0_r0_pad_m2 | bound | 611 | n_c0_pad_m2 | bound | 256.2 | 256.2 | settling |
| 20.66 | 233.6 | p_c0_r0_pad_m2 | bound | 404.6 | n_c0_pad_m2 | bound | 215.3 | 215.3 | settling |
| 28.93 | 173.7 | p_c0_r0_pad_m2 | bound | 273.3 | n_c0_pad_m2 | bound | 176.3 | 173.7 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9848, 23.62 pF fails; rounded down by 2% |
| max_transition | 2.948 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.898 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

