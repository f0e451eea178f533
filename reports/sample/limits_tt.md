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
| 1 | 609.1 | p_c0_r0_pad_m2 | bound | 928.7 | n_c0_pad_m2 | bound | 497.8 | 497.8 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 662.3 | n_c0_pad_m2 | bound | 415.6 | 415.6 | settling |
| 1.96 | 336.9 | p_c0_r0_pad_m2 | bound | 472.7 | n_c0_pad_m2 | bound | 337.5 | 336.9 | p_c0_r0_pad_m2 |
| 2.744 | 258.2 | p_c0_r0_pad_m2 | direct runs | 337.6 | n_c0_pad_m2 | bound | 267.3 | 258.2 | p_c0_r0_pad_m2 |
| 3.842 | 187.3 | p_c0_r0_pad_m2 | direct runs | 241.2 | n_c0_pad_m2 | bound | 207 | 187.3 | p_c0_r0_pad_m2 |
| 5.378 | 135.2 | p_c0_r0_pad_m2 | direct runs | 172.3 | n_c0_pad_m2 | bound | 157.3 | 135.2 | p_c0_r0_pad_m2 |
| 7.53 | 97.37 | p_c0_r0_pad_m2 | direct runs | 123.1 | n_c0_pad_m2 | bound | 117.8 | 97.37 | p_c0_r0_pad_m2 |
| 10.54 | 69.95 | p_c0_r0_pad_m2 | direct runs | 87.93 | n_c0_pad_m2 | bound | 87.1 | 69.95 | p_c0_r0_pad_m2 |
| 14.76 | 50.17 | p_c0_r0_pad_m2 | direct runs | 62.82 | n_c0_pad_m2 | bound | 63.83 | 50.17 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9922, 15.05 pF fails; rounded down by 2% |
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

## sg13g2_IOPadTriOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1598 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1284 | p_c3_r0_pad_m2 | bound | 8071 | n_c0_pad_m2 | bound | 607.6 | 607.6 | settling |
| 1.4 | 1119 | p_c3_r0_pad_m2 | bound | 4965 | n_c3_pad_m2 | bound | 566.6 | 566.6 | settling |
| 1.96 | 942.5 | p_c0_r0_pad_m2 | bound | 3089 | n_c3_pad_m2 | bound | 520.7 | 520.7 | settling |
| 2.744 | 766.5 | p_c0_r0_pad_m2 | bound | 1956 | n_c0_pad_m2 | bound | 469.9 | 469.9 | settling |
| 3.842 | 603.5 | p_c0_r0_pad_m2 | bound | 1267 | n_c3_pad_m2 | bound | 414.9 | 414.9 | settling |
| 5.378 | 462.4 | p_c3_r0_pad_m2 | bound | 839 | n_c0_pad_m2 | bound | 357.3 | 357.3 | settling |
| 7.53 | 346.8 | p_c0_r0_pad_m2 | bound | 566.6 | n_c3_pad_m2 | bound | 299.5 | 299.5 | settling |
| 10.54 | 256.1 | p_c0_r0_pad_m2 | bound | 388.5 | n_c0_pad_m2 | bound | 244.5 | 244.5 | settling |
| 14.76 | 187 | p_c0_r0_pad_m2 | bound | 269.5 | n_c3_pad_m2 | bound | 194.5 | 187 | p_c0_r0_pad_m2 |
| 20.66 | 141.9 | p_c0_r0_pad_m2 | direct runs | 188.6 | n_c3_pad_m2 | bound | 151.3 | 141.9 | p_c0_r0_pad_m2 |
| 28.93 | 102 | p_c0_r0_pad_m2 | direct runs | 132.8 | n_c3_pad_m2 | bound | 115.4 | 102 | p_c0_r0_pad_m2 |
| 40.5 | 73.23 | p_c3_r0_pad_m2 | direct runs | 93.9 | n_c3_pad_m2 | bound | 86.65 | 73.23 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.08 pF | secant steps with direct runs: 29.68 pF passes at a use of 0.9985, 30.27 pF fails; rounded down by 2% |
| max_transition | 6.733 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadInOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2361 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 900 | p_c0_r0_pad_m2 | bound | 3.207e+04 | n_c0_pad_m2 | bound | 518.3 | 518.3 | settling |
| 1.4 | 862.3 | p_c0_r0_pad_m2 | bound | 1.922e+04 | n_c0_pad_m2 | bound | 510.5 | 510.5 | settling |
| 1.96 | 812.1 | p_c0_r0_pad_m2 | bound | 1.145e+04 | n_c0_pad_m2 | bound | 491.5 | 491.5 | settling |
| 2.744 | 747.7 | p_c0_r0_pad_m2 | bound | 6807 | n_c0_pad_m2 | bound | 457.9 | 457.9 | settling |
| 3.842 | 669.5 | p_c0_r0_pad_m2 | bound | 4067 | n_c0_pad_m2 | bound | 421.7 | 421.7 | settling |
| 5.378 | 580.1 | p_c0_r0_pad_m2 | bound | 2456 | n_c0_pad_m2 | bound | 382.8 | 382.8 | settling |
| 7.53 | 485 | p_c0_r0_pad_m2 | bound | 1510 | n_c0_pad_m2 | bound | 341.7 | 341.7 | settling |
| 10.54 | 391.3 | p_c0_r0_pad_m2 | bound | 950.1 | n_c0_pad_m2 | bound | 298.7 | 298.7 | settling |
| 14.76 | 305.6 | p_c0_r0_pad_m2 | bound | 613.9 | n_c0_pad_m2 | bound | 254.9 | 254.9 | settling |
| 20.66 | 232.4 | p_c0_r0_pad_m2 | bound | 406.5 | n_c0_pad_m2 | bound | 212 | 212 | settling |
| 28.93 | 173.2 | p_c0_r0_pad_m2 | bound | 274.8 | n_c0_pad_m2 | bound | 171.8 | 171.8 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.86 pF | secant steps with direct runs: 22.31 pF passes at a use of 0.9834, 22.75 pF fails; rounded down by 2% |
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

