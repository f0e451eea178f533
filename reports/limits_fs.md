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
| 1 | 608.8 | p_c0_r0_pad_m2 | bound | 935.5 | n_c0_pad_m2 | bound | 478.6 | 478.6 | settling |
| 1.4 | 455.7 | p_c0_r0_pad_m2 | bound | 667.1 | n_c0_pad_m2 | bound | 397 | 397 | settling |
| 1.96 | 336.8 | p_c0_r0_pad_m2 | bound | 476.1 | n_c0_pad_m2 | bound | 320.6 | 320.6 | settling |
| 2.744 | 246.6 | p_c0_r0_pad_m2 | bound | 340 | n_c0_pad_m2 | bound | 252.5 | 246.6 | p_c0_r0_pad_m2 |
| 3.842 | 190.8 | p_c0_r0_pad_m2 | direct runs | 242.9 | n_c0_pad_m2 | bound | 194.6 | 190.8 | p_c0_r0_pad_m2 |
| 5.378 | 137.5 | p_c0_r0_pad_m2 | direct runs | 173.5 | n_c0_pad_m2 | bound | 147.4 | 137.5 | p_c0_r0_pad_m2 |
| 7.53 | 98.87 | p_c0_r0_pad_m2 | direct runs | 124 | n_c0_pad_m2 | bound | 110 | 98.87 | p_c0_r0_pad_m2 |
| 10.54 | 70.96 | p_c0_r0_pad_m2 | direct runs | 88.56 | n_c0_pad_m2 | bound | 81.15 | 70.96 | p_c0_r0_pad_m2 |
| 14.76 | 50.87 | p_c0_r0_pad_m2 | direct runs | 63.27 | n_c0_pad_m2 | bound | 59.37 | 50.87 | p_c0_r0_pad_m2 |
| 20.66 | 36.43 | p_c0_r0_pad_m2 | direct runs | 45.2 | n_c0_pad_m2 | bound | 43.15 | 36.43 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.79 pF | secant steps with direct runs: 15.1 pF passes at a use of 0.9984, 15.4 pF fails; rounded down by 2% |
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
| 1 | 1175 | p_c3_r0_pad_m2 | bound | 8384 | n_c3_pad_m2 | bound | 626.2 | 626.2 | settling |
| 1.4 | 1039 | p_c0_r0_pad_m2 | bound | 5152 | n_c3_pad_m2 | bound | 581 | 581 | settling |
| 1.96 | 887.8 | p_c3_r0_pad_m2 | bound | 3195 | n_c3_pad_m2 | bound | 530.4 | 530.4 | settling |
| 2.744 | 732.6 | p_c3_r0_pad_m2 | bound | 2014 | n_c3_pad_m2 | bound | 474.8 | 474.8 | settling |
| 3.842 | 584.4 | p_c3_r0_pad_m2 | bound | 1297 | n_c0_pad_m2 | bound | 415.2 | 415.2 | settling |
| 5.378 | 452.4 | p_c0_r0_pad_m2 | bound | 854.7 | n_c3_pad_m2 | bound | 353.8 | 353.8 | settling |
| 7.53 | 341.9 | p_c0_r0_pad_m2 | bound | 575 | n_c0_pad_m2 | bound | 293.4 | 293.4 | settling |
| 10.54 | 253.8 | p_c0_r0_pad_m2 | bound | 393.2 | n_c0_pad_m2 | bound | 237 | 237 | settling |
| 14.76 | 186 | p_c0_r0_pad_m2 | bound | 272.3 | n_c3_pad_m2 | bound | 186.8 | 186 | p_c0_r0_pad_m2 |
| 20.66 | 143.6 | p_c3_r0_pad_m2 | direct runs | 190.3 | n_c0_pad_m2 | bound | 144.1 | 143.6 | p_c3_r0_pad_m2 |
| 28.93 | 103.3 | p_c0_r0_pad_m2 | direct runs | 133.9 | n_c3_pad_m2 | bound | 109.2 | 103.3 | p_c0_r0_pad_m2 |
| 40.5 | 74.14 | p_c3_r0_pad_m2 | direct runs | 94.64 | n_c0_pad_m2 | bound | 81.53 | 74.14 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.03 pF | secant steps with direct runs: 29.62 pF passes at a use of 0.9881, 30.21 pF fails; rounded down by 2% |
| max_transition | 7.25 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 830.2 | p_c0_r0_pad_m2 | bound | 3.315e+04 | n_c0_pad_m2 | bound | 550.9 | 550.9 | settling |
| 1.4 | 798.6 | p_c0_r0_pad_m2 | bound | 1.981e+04 | n_c0_pad_m2 | bound | 541.4 | 541.4 | settling |
| 1.96 | 756.2 | p_c0_r0_pad_m2 | bound | 1.178e+04 | n_c0_pad_m2 | bound | 508.1 | 508.1 | settling |
| 2.744 | 701 | p_c0_r0_pad_m2 | bound | 7005 | n_c0_pad_m2 | bound | 471.7 | 471.7 | settling |
| 3.842 | 632.8 | p_c0_r0_pad_m2 | bound | 4185 | n_c0_pad_m2 | bound | 432.3 | 432.3 | settling |
| 5.378 | 553.4 | p_c0_r0_pad_m2 | bound | 2526 | n_c0_pad_m2 | bound | 390 | 390 | settling |
| 7.53 | 467.2 | p_c0_r0_pad_m2 | bound | 1550 | n_c0_pad_m2 | bound | 345.2 | 345.2 | settling |
| 10.54 | 380.5 | p_c0_r0_pad_m2 | bound | 971.9 | n_c0_pad_m2 | bound | 298.9 | 298.9 | settling |
| 14.76 | 299.7 | p_c0_r0_pad_m2 | bound | 625.3 | n_c0_pad_m2 | bound | 252.4 | 252.4 | settling |
| 20.66 | 229.4 | p_c0_r0_pad_m2 | bound | 412.6 | n_c0_pad_m2 | bound | 207.6 | 207.6 | settling |
| 28.93 | 171.7 | p_c0_r0_pad_m2 | bound | 278.1 | n_c0_pad_m2 | bound | 166.5 | 166.5 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.93 pF | secant steps with direct runs: 21.36 pF passes at a use of 0.9818, 21.72 pF fails; rounded down by 2% |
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
| 1 | 614.6 | p_c0_r0_pad_m2 | bound | 927.6 | n_c0_pad_m2 | bound | 467.4 | 467.4 | settling |
| 1.4 | 458.3 | p_c0_r0_pad_m2 | bound | 663.1 | n_c0_pad_m2 | bound | 389.3 | 389.3 | settling |
| 1.96 | 337.9 | p_c0_r0_pad_m2 | bound | 474.1 | n_c0_pad_m2 | bound | 315.5 | 315.5 | settling |
| 2.744 | 247.1 | p_c0_r0_pad_m2 | bound | 339 | n_c0_pad_m2 | bound | 249.3 | 247.1 | p_c0_r0_pad_m2 |
| 3.842 | 191.2 | p_c0_r0_pad_m2 | direct runs | 242.4 | n_c0_pad_m2 | bound | 192.8 | 191.2 | p_c0_r0_pad_m2 |
| 5.378 | 137.7 | p_c0_r0_pad_m2 | direct runs | 173.3 | n_c0_pad_m2 | bound | 146.3 | 137.7 | p_c0_r0_pad_m2 |
| 7.53 | 98.95 | p_c0_r0_pad_m2 | direct runs | 123.8 | n_c0_pad_m2 | bound | 109.4 | 98.95 | p_c0_r0_pad_m2 |
| 10.54 | 71.01 | p_c0_r0_pad_m2 | direct runs | 88.5 | n_c0_pad_m2 | bound | 80.82 | 71.01 | p_c0_r0_pad_m2 |
| 14.76 | 50.89 | p_c0_r0_pad_m2 | direct runs | 63.24 | n_c0_pad_m2 | bound | 59.19 | 50.89 | p_c0_r0_pad_m2 |
| 20.66 | 36.44 | p_c0_r0_pad_m2 | direct runs | 45.18 | n_c0_pad_m2 | bound | 43.06 | 36.44 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.8 pF | secant steps with direct runs: 15.1 pF passes at a use of 0.9985, 15.4 pF fails; rounded down by 2% |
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

## sg13g2_IOPadTriOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1603 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1257 | p_c3_r0_pad_m2 | bound | 8166 | n_c0_pad_m2 | bound | 607.3 | 607.3 | settling |
| 1.4 | 1099 | p_c0_r0_pad_m2 | bound | 5031 | n_c0_pad_m2 | bound | 564.8 | 564.8 | settling |
| 1.96 | 928.3 | p_c0_r0_pad_m2 | bound | 3131 | n_c0_pad_m2 | bound | 516.8 | 516.8 | settling |
| 2.744 | 757.6 | p_c0_r0_pad_m2 | bound | 1982 | n_c3_pad_m2 | bound | 463.8 | 463.8 | settling |
| 3.842 | 598.4 | p_c3_r0_pad_m2 | bound | 1281 | n_c0_pad_m2 | bound | 406.7 | 406.7 | settling |
| 5.378 | 459.7 | p_c3_r0_pad_m2 | bound | 847.5 | n_c3_pad_m2 | bound | 347.6 | 347.6 | settling |
| 7.53 | 345.5 | p_c0_r0_pad_m2 | bound | 571.6 | n_c3_pad_m2 | bound | 289.2 | 289.2 | settling |
| 10.54 | 255.4 | p_c0_r0_pad_m2 | bound | 391.7 | n_c0_pad_m2 | bound | 234.2 | 234.2 | settling |
| 14.76 | 186.7 | p_c3_r0_pad_m2 | bound | 271.6 | n_c3_pad_m2 | bound | 185.1 | 185.1 | settling |
| 20.66 | 135.4 | p_c3_r0_pad_m2 | bound | 190 | n_c0_pad_m2 | bound | 143.1 | 135.4 | p_c3_r0_pad_m2 |
| 28.93 | 103.5 | p_c0_r0_pad_m2 | direct runs | 133.8 | n_c3_pad_m2 | bound | 108.6 | 103.5 | p_c0_r0_pad_m2 |
| 40.5 | 74.23 | p_c3_r0_pad_m2 | direct runs | 94.58 | n_c3_pad_m2 | bound | 81.19 | 74.23 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.08 pF | secant steps with direct runs: 29.68 pF passes at a use of 0.9881, 30.27 pF fails; rounded down by 2% |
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

## sg13g2_IOPadTriOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2188 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 877.3 | p_c0_r0_pad_m2 | bound | 3.27e+04 | n_c0_pad_m2 | bound | 533.7 | 533.7 | settling |
| 1.4 | 841.4 | p_c0_r0_pad_m2 | bound | 1.953e+04 | n_c0_pad_m2 | bound | 526.1 | 526.1 | settling |
| 1.96 | 793.5 | p_c0_r0_pad_m2 | bound | 1.161e+04 | n_c0_pad_m2 | bound | 495.9 | 495.9 | settling |
| 2.744 | 731.9 | p_c0_r0_pad_m2 | bound | 6902 | n_c0_pad_m2 | bound | 461 | 461 | settling |
| 3.842 | 656.8 | p_c0_r0_pad_m2 | bound | 4126 | n_c0_pad_m2 | bound | 423.2 | 423.2 | settling |
| 5.378 | 570.7 | p_c0_r0_pad_m2 | bound | 2494 | n_c0_pad_m2 | bound | 382.6 | 382.6 | settling |
| 7.53 | 478.6 | p_c0_r0_pad_m2 | bound | 1533 | n_c0_pad_m2 | bound | 339.4 | 339.4 | settling |
| 10.54 | 387.4 | p_c0_r0_pad_m2 | bound | 963.8 | n_c0_pad_m2 | bound | 294.5 | 294.5 | settling |
| 14.76 | 303.4 | p_c0_r0_pad_m2 | bound | 621.5 | n_c0_pad_m2 | bound | 249.2 | 249.2 | settling |
| 20.66 | 231.3 | p_c0_r0_pad_m2 | bound | 410.8 | n_c0_pad_m2 | bound | 205.5 | 205.5 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.65 pF | secant steps with direct runs: 21.07 pF passes at a use of 0.9833, 21.36 pF fails; rounded down by 2% |
| max_transition | 2.956 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.835 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 605.4 | p_c0_r0_pad_m2 | bound | 912.1 | n_c0_pad_m2 | bound | 463.2 | 463.2 | settling |
| 1.4 | 453.1 | p_c0_r0_pad_m2 | bound | 655.1 | n_c0_pad_m2 | bound | 386.3 | 386.3 | settling |
| 1.96 | 335.1 | p_c0_r0_pad_m2 | bound | 470 | n_c0_pad_m2 | bound | 313.5 | 313.5 | settling |
| 2.744 | 245.5 | p_c0_r0_pad_m2 | bound | 336.9 | n_c0_pad_m2 | bound | 248.1 | 245.5 | p_c0_r0_pad_m2 |
| 3.842 | 190.3 | p_c0_r0_pad_m2 | direct runs | 241.3 | n_c0_pad_m2 | bound | 192 | 190.3 | p_c0_r0_pad_m2 |
| 5.378 | 137.2 | p_c0_r0_pad_m2 | direct runs | 172.7 | n_c0_pad_m2 | bound | 145.9 | 137.2 | p_c0_r0_pad_m2 |
| 7.53 | 98.73 | p_c0_r0_pad_m2 | direct runs | 123.6 | n_c0_pad_m2 | bound | 109.1 | 98.73 | p_c0_r0_pad_m2 |
| 10.54 | 70.89 | p_c0_r0_pad_m2 | direct runs | 88.35 | n_c0_pad_m2 | bound | 80.69 | 70.89 | p_c0_r0_pad_m2 |
| 14.76 | 50.83 | p_c0_r0_pad_m2 | direct runs | 63.16 | n_c0_pad_m2 | bound | 59.12 | 50.83 | p_c0_r0_pad_m2 |
| 20.66 | 36.41 | p_c0_r0_pad_m2 | direct runs | 45.14 | n_c0_pad_m2 | bound | 43.02 | 36.41 | p_c0_r0_pad_m2 |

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
| 1 | 1250 | p_c0_r0_pad_m2 | bound | 7987 | n_c0_pad_m2 | bound | 605.7 | 605.7 | settling |
| 1.4 | 1093 | p_c3_r0_pad_m2 | bound | 4952 | n_c0_pad_m2 | bound | 563.2 | 563.2 | settling |
| 1.96 | 924.3 | p_c0_r0_pad_m2 | bound | 3096 | n_c3_pad_m2 | bound | 515.6 | 515.6 | settling |
| 2.744 | 754.8 | p_c0_r0_pad_m2 | bound | 1966 | n_c0_pad_m2 | bound | 462.9 | 462.9 | settling |
| 3.842 | 596.6 | p_c0_r0_pad_m2 | bound | 1275 | n_c3_pad_m2 | bound | 406 | 406 | settling |
| 5.378 | 458.6 | p_c3_r0_pad_m2 | bound | 844.4 | n_c3_pad_m2 | bound | 347 | 347 | settling |
| 7.53 | 344.8 | p_c3_r0_pad_m2 | bound | 570.2 | n_c0_pad_m2 | bound | 288.8 | 288.8 | settling |
| 10.54 | 255.1 | p_c3_r0_pad_m2 | bound | 391 | n_c3_pad_m2 | bound | 233.9 | 233.9 | settling |
| 14.76 | 186.5 | p_c3_r0_pad_m2 | bound | 271.3 | n_c3_pad_m2 | bound | 184.9 | 184.9 | settling |
| 20.66 | 135.3 | p_c3_r0_pad_m2 | bound | 189.9 | n_c3_pad_m2 | bound | 143 | 135.3 | p_c3_r0_pad_m2 |
| 28.93 | 103.4 | p_c0_r0_pad_m2 | direct runs | 133.7 | n_c3_pad_m2 | bound | 108.5 | 103.4 | p_c0_r0_pad_m2 |
| 40.5 | 74.2 | p_c0_r0_pad_m2 | direct runs | 94.54 | n_c0_pad_m2 | bound | 81.16 | 74.2 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.07 pF | secant steps with direct runs: 29.66 pF passes at a use of 0.9881, 30.25 pF fails; rounded down by 2% |
| max_transition | 7.264 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 876 | p_c0_r0_pad_m2 | bound | 3.193e+04 | n_c0_pad_m2 | bound | 533.3 | 533.3 | settling |
| 1.4 | 840.1 | p_c0_r0_pad_m2 | bound | 1.919e+04 | n_c0_pad_m2 | bound | 525.7 | 525.7 | settling |
| 1.96 | 792.2 | p_c0_r0_pad_m2 | bound | 1.146e+04 | n_c0_pad_m2 | bound | 495.1 | 495.1 | settling |
| 2.744 | 730.8 | p_c0_r0_pad_m2 | bound | 6841 | n_c0_pad_m2 | bound | 460.5 | 460.5 | settling |
| 3.842 | 655.9 | p_c0_r0_pad_m2 | bound | 4100 | n_c0_pad_m2 | bound | 422.7 | 422.7 | settling |
| 5.378 | 569.9 | p_c0_r0_pad_m2 | bound | 2483 | n_c0_pad_m2 | bound | 382.2 | 382.2 | settling |
| 7.53 | 478 | p_c0_r0_pad_m2 | bound | 1529 | n_c0_pad_m2 | bound | 339.1 | 339.1 | settling |
| 10.54 | 387 | p_c0_r0_pad_m2 | bound | 961.8 | n_c0_pad_m2 | bound | 294.3 | 294.3 | settling |
| 14.76 | 303.2 | p_c0_r0_pad_m2 | bound | 620.6 | n_c0_pad_m2 | bound | 249.1 | 249.1 | settling |
| 20.66 | 231.1 | p_c0_r0_pad_m2 | bound | 410.5 | n_c0_pad_m2 | bound | 205.4 | 205.4 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.65 pF | secant steps with direct runs: 21.07 pF passes at a use of 0.9837, 21.36 pF fails; rounded down by 2% |
| max_transition | 2.959 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.835 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

