# Limits at fs

Written by icpadlimits.flow from the toggle runs of this build at corner fs (fs, vdd 1.2 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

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
| 1 | 608.8 | p_c0_r0_pad_m2 | bound | 935.5 | n_c0_pad_m2 | bound | 474 | 474 | settling |
| 1.4 | 455.7 | p_c0_r0_pad_m2 | bound | 667.1 | n_c0_pad_m2 | bound | 393.8 | 393.8 | settling |
| 1.96 | 336.8 | p_c0_r0_pad_m2 | bound | 476.1 | n_c0_pad_m2 | bound | 318.5 | 318.5 | settling |
| 2.744 | 246.6 | p_c0_r0_pad_m2 | bound | 340 | n_c0_pad_m2 | bound | 251.2 | 246.6 | p_c0_r0_pad_m2 |
| 3.842 | 190.9 | p_c0_r0_pad_m2 | direct runs | 242.9 | n_c0_pad_m2 | bound | 193.9 | 190.9 | p_c0_r0_pad_m2 |
| 5.378 | 137.6 | p_c0_r0_pad_m2 | direct runs | 173.5 | n_c0_pad_m2 | bound | 146.9 | 137.6 | p_c0_r0_pad_m2 |
| 7.53 | 98.9 | p_c0_r0_pad_m2 | direct runs | 124 | n_c0_pad_m2 | bound | 109.7 | 98.9 | p_c0_r0_pad_m2 |
| 10.54 | 70.98 | p_c0_r0_pad_m2 | direct runs | 88.56 | n_c0_pad_m2 | bound | 81.01 | 70.98 | p_c0_r0_pad_m2 |
| 14.76 | 50.88 | p_c0_r0_pad_m2 | direct runs | 63.27 | n_c0_pad_m2 | bound | 59.29 | 50.88 | p_c0_r0_pad_m2 |
| 20.66 | 36.43 | p_c0_r0_pad_m2 | direct runs | 45.2 | n_c0_pad_m2 | bound | 43.11 | 36.43 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.8 pF | secant steps with direct runs: 15.1 pF passes at a use of 0.9985, 15.4 pF fails; rounded down by 2% |
| max_transition | 14.69 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1175 | p_c3_r0_pad_m2 | bound | 8384 | n_c0_pad_m2 | bound | 618.1 | 618.1 | settling |
| 1.4 | 1039 | p_c0_r0_pad_m2 | bound | 5152 | n_c0_pad_m2 | bound | 574.2 | 574.2 | settling |
| 1.96 | 887.8 | p_c3_r0_pad_m2 | bound | 3195 | n_c3_pad_m2 | bound | 524.7 | 524.7 | settling |
| 2.744 | 732.6 | p_c3_r0_pad_m2 | bound | 2014 | n_c3_pad_m2 | bound | 470.1 | 470.1 | settling |
| 3.842 | 584.4 | p_c3_r0_pad_m2 | bound | 1297 | n_c3_pad_m2 | bound | 411.6 | 411.6 | settling |
| 5.378 | 452.4 | p_c0_r0_pad_m2 | bound | 854.7 | n_c0_pad_m2 | bound | 351.2 | 351.2 | settling |
| 7.53 | 341.9 | p_c0_r0_pad_m2 | bound | 575 | n_c0_pad_m2 | bound | 291.6 | 291.6 | settling |
| 10.54 | 253.8 | p_c0_r0_pad_m2 | bound | 393.2 | n_c3_pad_m2 | bound | 235.8 | 235.8 | settling |
| 14.76 | 186 | p_c0_r0_pad_m2 | bound | 272.3 | n_c0_pad_m2 | bound | 186.1 | 186 | p_c0_r0_pad_m2 |
| 20.66 | 143.6 | p_c3_r0_pad_m2 | direct runs | 190.3 | n_c0_pad_m2 | bound | 143.7 | 143.6 | p_c3_r0_pad_m2 |
| 28.93 | 103.3 | p_c0_r0_pad_m2 | direct runs | 133.9 | n_c0_pad_m2 | bound | 108.9 | 103.3 | p_c0_r0_pad_m2 |
| 40.5 | 74.16 | p_c0_r0_pad_m2 | direct runs | 94.64 | n_c0_pad_m2 | bound | 81.39 | 74.16 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.04 pF | secant steps with direct runs: 29.63 pF passes at a use of 0.9881, 30.23 pF fails; rounded down by 2% |
| max_transition | 7.253 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.974 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 830.3 | p_c0_r0_pad_m2 | bound | 3.315e+04 | n_c0_pad_m2 | bound | 549.9 | 549.9 | settling |
| 1.4 | 798.7 | p_c0_r0_pad_m2 | bound | 1.981e+04 | n_c0_pad_m2 | bound | 535.4 | 535.4 | settling |
| 1.96 | 756.2 | p_c0_r0_pad_m2 | bound | 1.178e+04 | n_c0_pad_m2 | bound | 503 | 503 | settling |
| 2.744 | 701 | p_c0_r0_pad_m2 | bound | 7005 | n_c0_pad_m2 | bound | 467.2 | 467.2 | settling |
| 3.842 | 632.8 | p_c0_r0_pad_m2 | bound | 4185 | n_c0_pad_m2 | bound | 428.4 | 428.4 | settling |
| 5.378 | 553.4 | p_c0_r0_pad_m2 | bound | 2526 | n_c0_pad_m2 | bound | 386.8 | 386.8 | settling |
| 7.53 | 467.2 | p_c0_r0_pad_m2 | bound | 1550 | n_c0_pad_m2 | bound | 342.8 | 342.8 | settling |
| 10.54 | 380.5 | p_c0_r0_pad_m2 | bound | 971.9 | n_c0_pad_m2 | bound | 297 | 297 | settling |
| 14.76 | 299.7 | p_c0_r0_pad_m2 | bound | 625.3 | n_c0_pad_m2 | bound | 251 | 251 | settling |
| 20.66 | 229.4 | p_c0_r0_pad_m2 | bound | 412.6 | n_c0_pad_m2 | bound | 206.7 | 206.7 | settling |
| 28.93 | 171.7 | p_c0_r0_pad_m2 | bound | 278.1 | n_c0_pad_m2 | bound | 165.9 | 165.9 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.93 pF | secant steps with direct runs: 21.36 pF passes at a use of 0.9860, 21.72 pF fails; rounded down by 2% |
| max_transition | 2.992 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.849 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1101 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 614.3 | p_c0_r0_pad_m2 | bound | 928 | n_c0_pad_m2 | bound | 466.7 | 466.7 | settling |
| 1.4 | 458.2 | p_c0_r0_pad_m2 | bound | 663.3 | n_c0_pad_m2 | bound | 388.7 | 388.7 | settling |
| 1.96 | 337.9 | p_c0_r0_pad_m2 | bound | 474.2 | n_c0_pad_m2 | bound | 315.1 | 315.1 | settling |
| 2.744 | 247 | p_c0_r0_pad_m2 | bound | 339.1 | n_c0_pad_m2 | bound | 249.1 | 247 | p_c0_r0_pad_m2 |
| 3.842 | 191.1 | p_c0_r0_pad_m2 | direct runs | 242.4 | n_c0_pad_m2 | bound | 192.6 | 191.1 | p_c0_r0_pad_m2 |
| 5.378 | 137.6 | p_c0_r0_pad_m2 | direct runs | 173.3 | n_c0_pad_m2 | bound | 146.2 | 137.6 | p_c0_r0_pad_m2 |
| 7.53 | 98.94 | p_c0_r0_pad_m2 | direct runs | 123.9 | n_c0_pad_m2 | bound | 109.3 | 98.94 | p_c0_r0_pad_m2 |
| 10.54 | 71 | p_c0_r0_pad_m2 | direct runs | 88.51 | n_c0_pad_m2 | bound | 80.8 | 71 | p_c0_r0_pad_m2 |
| 14.76 | 50.89 | p_c0_r0_pad_m2 | direct runs | 63.24 | n_c0_pad_m2 | bound | 59.18 | 50.89 | p_c0_r0_pad_m2 |
| 20.66 | 36.44 | p_c0_r0_pad_m2 | direct runs | 45.18 | n_c0_pad_m2 | bound | 43.05 | 36.44 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.8 pF | secant steps with direct runs: 15.1 pF passes at a use of 0.9985, 15.4 pF fails; rounded down by 2% |
| max_transition | 14.69 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadTriOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1603 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1252 | p_c3_r0_pad_m2 | bound | 8179 | n_c3_pad_m2 | bound | 606 | 606 | settling |
| 1.4 | 1095 | p_c3_r0_pad_m2 | bound | 5038 | n_c3_pad_m2 | bound | 563.5 | 563.5 | settling |
| 1.96 | 926 | p_c3_r0_pad_m2 | bound | 3134 | n_c3_pad_m2 | bound | 515.9 | 515.9 | settling |
| 2.744 | 756.2 | p_c3_r0_pad_m2 | bound | 1983 | n_c3_pad_m2 | bound | 463 | 463 | settling |
| 3.842 | 597.7 | p_c0_r0_pad_m2 | bound | 1282 | n_c0_pad_m2 | bound | 406.1 | 406.1 | settling |
| 5.378 | 459.3 | p_c3_r0_pad_m2 | bound | 847.8 | n_c3_pad_m2 | bound | 347.2 | 347.2 | settling |
| 7.53 | 345.3 | p_c3_r0_pad_m2 | bound | 571.8 | n_c0_pad_m2 | bound | 288.9 | 288.9 | settling |
| 10.54 | 255.3 | p_c0_r0_pad_m2 | bound | 391.8 | n_c0_pad_m2 | bound | 234 | 234 | settling |
| 14.76 | 186.7 | p_c0_r0_pad_m2 | bound | 271.7 | n_c0_pad_m2 | bound | 184.9 | 184.9 | settling |
| 20.66 | 135.4 | p_c0_r0_pad_m2 | bound | 190 | n_c0_pad_m2 | bound | 143 | 135.4 | p_c0_r0_pad_m2 |
| 28.93 | 103.5 | p_c3_r0_pad_m2 | direct runs | 133.8 | n_c3_pad_m2 | bound | 108.5 | 103.5 | p_c3_r0_pad_m2 |
| 40.5 | 74.22 | p_c3_r0_pad_m2 | direct runs | 94.59 | n_c3_pad_m2 | bound | 81.17 | 74.22 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.08 pF | secant steps with direct runs: 29.67 pF passes at a use of 0.9881, 30.26 pF fails; rounded down by 2% |
| max_transition | 7.262 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.974 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2188 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 874.6 | p_c0_r0_pad_m2 | bound | 3.273e+04 | n_c0_pad_m2 | bound | 531.2 | 531.2 | settling |
| 1.4 | 838.9 | p_c0_r0_pad_m2 | bound | 1.955e+04 | n_c0_pad_m2 | bound | 523.7 | 523.7 | settling |
| 1.96 | 791.3 | p_c0_r0_pad_m2 | bound | 1.162e+04 | n_c0_pad_m2 | bound | 495 | 495 | settling |
| 2.744 | 730.1 | p_c0_r0_pad_m2 | bound | 6908 | n_c0_pad_m2 | bound | 460.2 | 460.2 | settling |
| 3.842 | 655.4 | p_c0_r0_pad_m2 | bound | 4130 | n_c0_pad_m2 | bound | 422.6 | 422.6 | settling |
| 5.378 | 569.7 | p_c0_r0_pad_m2 | bound | 2496 | n_c0_pad_m2 | bound | 382 | 382 | settling |
| 7.53 | 477.9 | p_c0_r0_pad_m2 | bound | 1534 | n_c0_pad_m2 | bound | 339 | 339 | settling |
| 10.54 | 387 | p_c0_r0_pad_m2 | bound | 964.2 | n_c0_pad_m2 | bound | 294.1 | 294.1 | settling |
| 14.76 | 303.2 | p_c0_r0_pad_m2 | bound | 621.7 | n_c0_pad_m2 | bound | 249 | 249 | settling |
| 20.66 | 231.2 | p_c0_r0_pad_m2 | bound | 410.9 | n_c0_pad_m2 | bound | 205.3 | 205.3 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.65 pF | secant steps with direct runs: 21.07 pF passes at a use of 0.9840, 21.36 pF fails; rounded down by 2% |
| max_transition | 2.957 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.836 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1282 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 605.1 | p_c0_r0_pad_m2 | bound | 912.4 | n_c0_pad_m2 | bound | 462.4 | 462.4 | settling |
| 1.4 | 453 | p_c0_r0_pad_m2 | bound | 655.3 | n_c0_pad_m2 | bound | 385.8 | 385.8 | settling |
| 1.96 | 335 | p_c0_r0_pad_m2 | bound | 470.1 | n_c0_pad_m2 | bound | 313.2 | 313.2 | settling |
| 2.744 | 245.5 | p_c0_r0_pad_m2 | bound | 336.9 | n_c0_pad_m2 | bound | 247.9 | 245.5 | p_c0_r0_pad_m2 |
| 3.842 | 190.3 | p_c0_r0_pad_m2 | direct runs | 241.3 | n_c0_pad_m2 | bound | 191.9 | 190.3 | p_c0_r0_pad_m2 |
| 5.378 | 137.2 | p_c0_r0_pad_m2 | direct runs | 172.7 | n_c0_pad_m2 | bound | 145.8 | 137.2 | p_c0_r0_pad_m2 |
| 7.53 | 98.71 | p_c0_r0_pad_m2 | direct runs | 123.6 | n_c0_pad_m2 | bound | 109.1 | 98.71 | p_c0_r0_pad_m2 |
| 10.54 | 70.88 | p_c0_r0_pad_m2 | direct runs | 88.36 | n_c0_pad_m2 | bound | 80.67 | 70.88 | p_c0_r0_pad_m2 |
| 14.76 | 50.83 | p_c0_r0_pad_m2 | direct runs | 63.17 | n_c0_pad_m2 | bound | 59.11 | 50.83 | p_c0_r0_pad_m2 |
| 20.66 | 36.41 | p_c0_r0_pad_m2 | direct runs | 45.15 | n_c0_pad_m2 | bound | 43.01 | 36.41 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.78 pF | secant steps with direct runs: 15.08 pF passes at a use of 0.9984, 15.38 pF fails; rounded down by 2% |
| max_transition | 14.7 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadInOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1784 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1246 | p_c0_r0_pad_m2 | bound | 7999 | n_c3_pad_m2 | bound | 604.4 | 604.4 | settling |
| 1.4 | 1090 | p_c3_r0_pad_m2 | bound | 4959 | n_c3_pad_m2 | bound | 562.2 | 562.2 | settling |
| 1.96 | 922 | p_c0_r0_pad_m2 | bound | 3100 | n_c3_pad_m2 | bound | 514.6 | 514.6 | settling |
| 2.744 | 753.4 | p_c0_r0_pad_m2 | bound | 1968 | n_c3_pad_m2 | bound | 462.1 | 462.1 | settling |
| 3.842 | 595.8 | p_c0_r0_pad_m2 | bound | 1276 | n_c3_pad_m2 | bound | 405.4 | 405.4 | settling |
| 5.378 | 458.2 | p_c3_r0_pad_m2 | bound | 844.8 | n_c3_pad_m2 | bound | 346.6 | 346.6 | settling |
| 7.53 | 344.6 | p_c3_r0_pad_m2 | bound | 570.4 | n_c3_pad_m2 | bound | 288.5 | 288.5 | settling |
| 10.54 | 255 | p_c3_r0_pad_m2 | bound | 391.1 | n_c3_pad_m2 | bound | 233.7 | 233.7 | settling |
| 14.76 | 186.4 | p_c3_r0_pad_m2 | bound | 271.3 | n_c0_pad_m2 | bound | 184.8 | 184.8 | settling |
| 20.66 | 135.3 | p_c3_r0_pad_m2 | bound | 189.9 | n_c3_pad_m2 | bound | 142.9 | 135.3 | p_c3_r0_pad_m2 |
| 28.93 | 103.4 | p_c3_r0_pad_m2 | direct runs | 133.7 | n_c3_pad_m2 | bound | 108.5 | 103.4 | p_c3_r0_pad_m2 |
| 40.5 | 74.19 | p_c3_r0_pad_m2 | direct runs | 94.54 | n_c3_pad_m2 | bound | 81.14 | 74.19 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.06 pF | secant steps with direct runs: 29.65 pF passes at a use of 0.9881, 30.25 pF fails; rounded down by 2% |
| max_transition | 7.263 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.974 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2369 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 873.2 | p_c0_r0_pad_m2 | bound | 3.197e+04 | n_c0_pad_m2 | bound | 530.9 | 530.9 | settling |
| 1.4 | 837.6 | p_c0_r0_pad_m2 | bound | 1.921e+04 | n_c0_pad_m2 | bound | 523.3 | 523.3 | settling |
| 1.96 | 790.1 | p_c0_r0_pad_m2 | bound | 1.147e+04 | n_c0_pad_m2 | bound | 494.2 | 494.2 | settling |
| 2.744 | 729 | p_c0_r0_pad_m2 | bound | 6847 | n_c0_pad_m2 | bound | 459.7 | 459.7 | settling |
| 3.842 | 654.5 | p_c0_r0_pad_m2 | bound | 4104 | n_c0_pad_m2 | bound | 422.1 | 422.1 | settling |
| 5.378 | 568.9 | p_c0_r0_pad_m2 | bound | 2485 | n_c0_pad_m2 | bound | 381.6 | 381.6 | settling |
| 7.53 | 477.4 | p_c0_r0_pad_m2 | bound | 1530 | n_c0_pad_m2 | bound | 338.7 | 338.7 | settling |
| 10.54 | 386.6 | p_c0_r0_pad_m2 | bound | 962.3 | n_c0_pad_m2 | bound | 293.9 | 293.9 | settling |
| 14.76 | 303 | p_c0_r0_pad_m2 | bound | 620.8 | n_c0_pad_m2 | bound | 248.8 | 248.8 | settling |
| 20.66 | 231 | p_c0_r0_pad_m2 | bound | 410.6 | n_c0_pad_m2 | bound | 205.2 | 205.2 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.65 pF | secant steps with direct runs: 21.07 pF passes at a use of 0.9844, 21.36 pF fails; rounded down by 2% |
| max_transition | 2.959 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.836 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

