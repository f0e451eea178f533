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
| 1 | 609.1 | p_c0_r0_pad_m2 | bound | 923 | n_c0_pad_m2 | bound | 506.1 | 506.1 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 657.9 | n_c0_pad_m2 | bound | 426.2 | 426.2 | settling |
| 1.96 | 349.2 | p_c0_r0_pad_m2 | direct runs | 469.4 | n_c0_pad_m2 | bound | 349.2 | 349.2 | p_c0_r0_pad_m2 |
| 2.744 | 256.2 | p_c0_r0_pad_m2 | direct runs | 335.1 | n_c0_pad_m2 | bound | 278 | 256.2 | p_c0_r0_pad_m2 |
| 3.842 | 185.9 | p_c0_r0_pad_m2 | direct runs | 239.3 | n_c0_pad_m2 | bound | 214.7 | 185.9 | p_c0_r0_pad_m2 |
| 5.378 | 134.4 | p_c0_r0_pad_m2 | direct runs | 170.9 | n_c0_pad_m2 | bound | 162.8 | 134.4 | p_c0_r0_pad_m2 |
| 7.53 | 96.79 | p_c0_r0_pad_m2 | direct runs | 122.1 | n_c0_pad_m2 | bound | 121.7 | 96.79 | p_c0_r0_pad_m2 |
| 10.54 | 69.55 | p_c0_r0_pad_m2 | direct runs | 87.23 | n_c0_pad_m2 | bound | 89.84 | 69.55 | p_c0_r0_pad_m2 |
| 14.76 | 49.89 | p_c0_r0_pad_m2 | direct runs | 62.31 | n_c0_pad_m2 | bound | 65.77 | 49.89 | p_c0_r0_pad_m2 |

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
| 1 | 1234 | p_c3_r0_pad_m2 | bound | 8221 | n_c0_pad_m2 | bound | 611.4 | 611.4 | settling |
| 1.4 | 1083 | p_c0_r0_pad_m2 | bound | 5039 | n_c0_pad_m2 | bound | 571.3 | 571.3 | settling |
| 1.96 | 919.2 | p_c3_r0_pad_m2 | bound | 3122 | n_c3_pad_m2 | bound | 526.5 | 526.5 | settling |
| 2.744 | 752.6 | p_c3_r0_pad_m2 | bound | 1971 | n_c3_pad_m2 | bound | 477.1 | 477.1 | settling |
| 3.842 | 596 | p_c3_r0_pad_m2 | bound | 1272 | n_c3_pad_m2 | bound | 423.6 | 423.6 | settling |
| 5.378 | 458.6 | p_c0_r0_pad_m2 | bound | 840.4 | n_c0_pad_m2 | bound | 367.1 | 367.1 | settling |
| 7.53 | 345 | p_c0_r0_pad_m2 | bound | 566.1 | n_c0_pad_m2 | bound | 309.9 | 309.9 | settling |
| 10.54 | 255.3 | p_c0_r0_pad_m2 | bound | 387.4 | n_c0_pad_m2 | bound | 254.6 | 254.6 | settling |
| 14.76 | 194.4 | p_c3_r0_pad_m2 | direct runs | 268.4 | n_c0_pad_m2 | bound | 203.9 | 194.4 | p_c3_r0_pad_m2 |
| 20.66 | 140.6 | p_c3_r0_pad_m2 | direct runs | 187.6 | n_c0_pad_m2 | bound | 159.4 | 140.6 | p_c3_r0_pad_m2 |
| 28.93 | 101.3 | p_c3_r0_pad_m2 | direct runs | 132 | n_c0_pad_m2 | bound | 122.2 | 101.3 | p_c3_r0_pad_m2 |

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
| 1 | 881.4 | p_c0_r0_pad_m2 | bound | 3.36e+04 | n_c0_pad_m2 | bound | 505 | 505 | settling |
| 1.4 | 845.9 | p_c0_r0_pad_m2 | bound | 1.996e+04 | n_c0_pad_m2 | bound | 497.4 | 497.4 | settling |
| 1.96 | 798.5 | p_c0_r0_pad_m2 | bound | 1.18e+04 | n_c0_pad_m2 | bound | 485.1 | 485.1 | settling |
| 2.744 | 737.3 | p_c0_r0_pad_m2 | bound | 6966 | n_c0_pad_m2 | bound | 456.9 | 456.9 | settling |
| 3.842 | 662.2 | p_c0_r0_pad_m2 | bound | 4134 | n_c0_pad_m2 | bound | 421.5 | 421.5 | settling |
| 5.378 | 575.5 | p_c0_r0_pad_m2 | bound | 2483 | n_c0_pad_m2 | bound | 383.9 | 383.9 | settling |
| 7.53 | 482.4 | p_c0_r0_pad_m2 | bound | 1519 | n_c0_pad_m2 | bound | 344.2 | 344.2 | settling |
| 10.54 | 390 | p_c0_r0_pad_m2 | bound | 953.2 | n_c0_pad_m2 | bound | 302.7 | 302.7 | settling |
| 14.76 | 305 | p_c0_r0_pad_m2 | bound | 614.5 | n_c0_pad_m2 | bound | 260.2 | 260.2 | settling |
| 20.66 | 232.2 | p_c0_r0_pad_m2 | bound | 406.2 | n_c0_pad_m2 | bound | 218.1 | 218.1 | settling |
| 28.93 | 173.1 | p_c0_r0_pad_m2 | bound | 274 | n_c0_pad_m2 | bound | 178.2 | 173.1 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 23.15 pF | secant steps with direct runs: 23.62 pF passes at a use of 0.9838, 24.1 pF fails; rounded down by 2% |
| max_transition | 3.009 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.916 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 614 | p_c0_r0_pad_m2 | bound | 917.2 | n_c0_pad_m2 | bound | 492.8 | 492.8 | settling |
| 1.4 | 458 | p_c0_r0_pad_m2 | bound | 655 | n_c0_pad_m2 | bound | 416.7 | 416.7 | settling |
| 1.96 | 337.8 | p_c0_r0_pad_m2 | bound | 467.9 | n_c0_pad_m2 | bound | 340.8 | 337.8 | p_c0_r0_pad_m2 |
| 2.744 | 257.3 | p_c0_r0_pad_m2 | direct runs | 334.4 | n_c0_pad_m2 | bound | 270.9 | 257.3 | p_c0_r0_pad_m2 |
| 3.842 | 186.4 | p_c0_r0_pad_m2 | direct runs | 239 | n_c0_pad_m2 | bound | 210.4 | 186.4 | p_c0_r0_pad_m2 |
| 5.378 | 134.6 | p_c0_r0_pad_m2 | direct runs | 170.8 | n_c0_pad_m2 | bound | 160.3 | 134.6 | p_c0_r0_pad_m2 |
| 7.53 | 96.89 | p_c0_r0_pad_m2 | direct runs | 122 | n_c0_pad_m2 | bound | 120.2 | 96.89 | p_c0_r0_pad_m2 |
| 10.54 | 69.6 | p_c0_r0_pad_m2 | direct runs | 87.18 | n_c0_pad_m2 | bound | 89.06 | 69.6 | p_c0_r0_pad_m2 |
| 14.76 | 49.92 | p_c0_r0_pad_m2 | direct runs | 62.29 | n_c0_pad_m2 | bound | 65.35 | 49.92 | p_c0_r0_pad_m2 |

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
| 1 | 1309 | p_c0_r0_pad_m2 | bound | 8035 | n_c0_pad_m2 | bound | 592.4 | 592.4 | settling |
| 1.4 | 1138 | p_c0_r0_pad_m2 | bound | 4939 | n_c3_pad_m2 | bound | 554.5 | 554.5 | settling |
| 1.96 | 954.9 | p_c3_r0_pad_m2 | bound | 3071 | n_c3_pad_m2 | bound | 512.3 | 512.3 | settling |
| 2.744 | 774.2 | p_c3_r0_pad_m2 | bound | 1946 | n_c3_pad_m2 | bound | 465.4 | 465.4 | settling |
| 3.842 | 607.9 | p_c3_r0_pad_m2 | bound | 1261 | n_c3_pad_m2 | bound | 414.3 | 414.3 | settling |
| 5.378 | 464.7 | p_c3_r0_pad_m2 | bound | 835.2 | n_c3_pad_m2 | bound | 360.1 | 360.1 | settling |
| 7.53 | 348 | p_c0_r0_pad_m2 | bound | 563.7 | n_c0_pad_m2 | bound | 304.9 | 304.9 | settling |
| 10.54 | 256.6 | p_c0_r0_pad_m2 | bound | 386.3 | n_c0_pad_m2 | bound | 251.2 | 251.2 | settling |
| 14.76 | 195.4 | p_c3_r0_pad_m2 | direct runs | 267.9 | n_c0_pad_m2 | bound | 201.7 | 195.4 | p_c3_r0_pad_m2 |
| 20.66 | 141.1 | p_c3_r0_pad_m2 | direct runs | 187.4 | n_c3_pad_m2 | bound | 158.1 | 141.1 | p_c3_r0_pad_m2 |
| 28.93 | 101.5 | p_c0_r0_pad_m2 | direct runs | 131.9 | n_c0_pad_m2 | bound | 121.4 | 101.5 | p_c0_r0_pad_m2 |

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
| 1 | 926.4 | p_c0_r0_pad_m2 | bound | 3.317e+04 | n_c0_pad_m2 | bound | 491 | 491 | settling |
| 1.4 | 886.6 | p_c0_r0_pad_m2 | bound | 1.969e+04 | n_c0_pad_m2 | bound | 483.5 | 483.5 | settling |
| 1.96 | 833.7 | p_c0_r0_pad_m2 | bound | 1.163e+04 | n_c0_pad_m2 | bound | 471.4 | 471.4 | settling |
| 2.744 | 766.2 | p_c0_r0_pad_m2 | bound | 6873 | n_c0_pad_m2 | bound | 446.3 | 446.3 | settling |
| 3.842 | 684.3 | p_c0_r0_pad_m2 | bound | 4084 | n_c0_pad_m2 | bound | 412.4 | 412.4 | settling |
| 5.378 | 591.1 | p_c0_r0_pad_m2 | bound | 2456 | n_c0_pad_m2 | bound | 376.2 | 376.2 | settling |
| 7.53 | 492.5 | p_c0_r0_pad_m2 | bound | 1506 | n_c0_pad_m2 | bound | 338 | 338 | settling |
| 10.54 | 395.9 | p_c0_r0_pad_m2 | bound | 947 | n_c0_pad_m2 | bound | 297.9 | 297.9 | settling |
| 14.76 | 308.2 | p_c0_r0_pad_m2 | bound | 611.7 | n_c0_pad_m2 | bound | 256.7 | 256.7 | settling |
| 20.66 | 233.8 | p_c0_r0_pad_m2 | bound | 404.9 | n_c0_pad_m2 | bound | 215.6 | 215.6 | settling |
| 28.93 | 173.8 | p_c0_r0_pad_m2 | bound | 273.5 | n_c0_pad_m2 | bound | 176.5 | 173.8 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9835, 23.62 pF fails; rounded down by 2% |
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
| 1 | 604.8 | p_c0_r0_pad_m2 | bound | 901.9 | n_c0_pad_m2 | bound | 488.7 | 488.7 | settling |
| 1.4 | 452.9 | p_c0_r0_pad_m2 | bound | 647 | n_c0_pad_m2 | bound | 413.9 | 413.9 | settling |
| 1.96 | 335 | p_c0_r0_pad_m2 | bound | 463.8 | n_c0_pad_m2 | bound | 338.9 | 335 | p_c0_r0_pad_m2 |
| 2.744 | 255.8 | p_c0_r0_pad_m2 | direct runs | 332.3 | n_c0_pad_m2 | bound | 269.6 | 255.8 | p_c0_r0_pad_m2 |
| 3.842 | 185.6 | p_c0_r0_pad_m2 | direct runs | 237.9 | n_c0_pad_m2 | bound | 209.7 | 185.6 | p_c0_r0_pad_m2 |
| 5.378 | 134.2 | p_c0_r0_pad_m2 | direct runs | 170.2 | n_c0_pad_m2 | bound | 159.9 | 134.2 | p_c0_r0_pad_m2 |
| 7.53 | 96.67 | p_c0_r0_pad_m2 | direct runs | 121.7 | n_c0_pad_m2 | bound | 120 | 96.67 | p_c0_r0_pad_m2 |
| 10.54 | 69.49 | p_c0_r0_pad_m2 | direct runs | 87.04 | n_c0_pad_m2 | bound | 88.93 | 69.49 | p_c0_r0_pad_m2 |
| 14.76 | 49.86 | p_c0_r0_pad_m2 | direct runs | 62.21 | n_c0_pad_m2 | bound | 65.27 | 49.86 | p_c0_r0_pad_m2 |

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
| 1 | 1302 | p_c0_r0_pad_m2 | bound | 7860 | n_c3_pad_m2 | bound | 590.9 | 590.9 | settling |
| 1.4 | 1132 | p_c3_r0_pad_m2 | bound | 4862 | n_c0_pad_m2 | bound | 553.3 | 553.3 | settling |
| 1.96 | 950.7 | p_c0_r0_pad_m2 | bound | 3038 | n_c3_pad_m2 | bound | 511.2 | 511.2 | settling |
| 2.744 | 771.3 | p_c0_r0_pad_m2 | bound | 1931 | n_c3_pad_m2 | bound | 464.6 | 464.6 | settling |
| 3.842 | 606 | p_c0_r0_pad_m2 | bound | 1254 | n_c3_pad_m2 | bound | 413.6 | 413.6 | settling |
| 5.378 | 463.6 | p_c3_r0_pad_m2 | bound | 832.2 | n_c0_pad_m2 | bound | 359.6 | 359.6 | settling |
| 7.53 | 347.3 | p_c3_r0_pad_m2 | bound | 562.4 | n_c3_pad_m2 | bound | 304.5 | 304.5 | settling |
| 10.54 | 256.2 | p_c3_r0_pad_m2 | bound | 385.7 | n_c3_pad_m2 | bound | 250.9 | 250.9 | settling |
| 14.76 | 195.2 | p_c0_r0_pad_m2 | direct runs | 267.6 | n_c0_pad_m2 | bound | 201.5 | 195.2 | p_c0_r0_pad_m2 |
| 20.66 | 141 | p_c0_r0_pad_m2 | direct runs | 187.2 | n_c3_pad_m2 | bound | 158 | 141 | p_c0_r0_pad_m2 |
| 28.93 | 101.4 | p_c0_r0_pad_m2 | direct runs | 131.8 | n_c0_pad_m2 | bound | 121.3 | 101.4 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 28.89 pF | secant steps with direct runs: 29.48 pF passes at a use of 0.9981, 30.07 pF fails; rounded down by 2% |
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

## sg13g2_IOPadInOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2352 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 924.9 | p_c0_r0_pad_m2 | bound | 3.238e+04 | n_c0_pad_m2 | bound | 490.7 | 490.7 | settling |
| 1.4 | 885.1 | p_c0_r0_pad_m2 | bound | 1.935e+04 | n_c0_pad_m2 | bound | 483.1 | 483.1 | settling |
| 1.96 | 832.3 | p_c0_r0_pad_m2 | bound | 1.149e+04 | n_c0_pad_m2 | bound | 471 | 471 | settling |
| 2.744 | 765 | p_c0_r0_pad_m2 | bound | 6812 | n_c0_pad_m2 | bound | 445.8 | 445.8 | settling |
| 3.842 | 683.2 | p_c0_r0_pad_m2 | bound | 4058 | n_c0_pad_m2 | bound | 412 | 412 | settling |
| 5.378 | 590.3 | p_c0_r0_pad_m2 | bound | 2446 | n_c0_pad_m2 | bound | 375.9 | 375.9 | settling |
| 7.53 | 491.9 | p_c0_r0_pad_m2 | bound | 1502 | n_c0_pad_m2 | bound | 337.7 | 337.7 | settling |
| 10.54 | 395.5 | p_c0_r0_pad_m2 | bound | 945.1 | n_c0_pad_m2 | bound | 297.7 | 297.7 | settling |
| 14.76 | 308 | p_c0_r0_pad_m2 | bound | 610.9 | n_c0_pad_m2 | bound | 256.5 | 256.5 | settling |
| 20.66 | 233.6 | p_c0_r0_pad_m2 | bound | 404.6 | n_c0_pad_m2 | bound | 215.5 | 215.5 | settling |
| 28.93 | 173.8 | p_c0_r0_pad_m2 | bound | 273.3 | n_c0_pad_m2 | bound | 176.4 | 173.8 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9838, 23.62 pF fails; rounded down by 2% |
| max_transition | 2.947 ns | the pad's 10% to 90% transition at max_capacitance |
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

