# Limits at ff_1p65

Written by icpadlimits.flow from the toggle runs of this build at corner ff_1p65 (ff, vdd 1.65 V, iovdd 3.6 V, -40 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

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
| 1 | 560.6 | p_c0_r0_pad_m2 | direct runs | 553.9 | n_c0_pad_m2 | direct runs | 730.3 | 553.9 | n_c0_pad_m2 |
| 1.4 | 419.2 | p_c0_r0_pad_m2 | settled edges | 393.7 | n_c0_pad_m2 | settled edges | 607.3 | 393.7 | n_c0_pad_m2 |
| 1.96 | 309.6 | p_c0_r0_pad_m2 | settled edges | 280.4 | n_c0_pad_m2 | settled edges | 491.6 | 280.4 | n_c0_pad_m2 |
| 2.744 | 226.5 | p_c0_r0_pad_m2 | settled edges | 200 | n_c0_pad_m2 | settled edges | 388.1 | 200 | n_c0_pad_m2 |
| 3.842 | 164.6 | p_c0_r0_pad_m2 | settled edges | 142.8 | n_c0_pad_m2 | settled edges | 299.8 | 142.8 | n_c0_pad_m2 |
| 5.378 | 119 | p_c0_r0_pad_m2 | settled edges | 101.9 | n_c0_pad_m2 | settled edges | 227.4 | 101.9 | n_c0_pad_m2 |
| 7.53 | 85.76 | p_c0_r0_pad_m2 | settled edges | 72.79 | n_c0_pad_m2 | settled edges | 169.9 | 72.79 | n_c0_pad_m2 |
| 10.54 | 61.64 | p_c0_r0_pad_m2 | settled edges | 51.99 | n_c0_pad_m2 | settled edges | 125.5 | 51.99 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.14 | n_c0_pad_m2 | settled edges | 91.9 | 37.14 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.73 pF | secant steps with direct runs: 10.95 pF passes at a use of 0.9992, 11.16 pF fails; rounded down by 2% |
| max_transition | 6.89 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.989 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 1030 | p_c3_r0_pad_m2 | bound | 5218 | n_c3_pad_m2 | bound | 898.5 | 898.5 | settling |
| 1.4 | 918.1 | p_c0_r0_pad_m2 | bound | 3168 | n_c0_pad_m2 | bound | 834.1 | 834.1 | settling |
| 1.96 | 791.3 | p_c3_r0_pad_m2 | bound | 1942 | n_c0_pad_m2 | bound | 763.8 | 763.8 | settling |
| 2.744 | 658 | p_c3_r0_pad_m2 | bound | 1212 | n_c0_pad_m2 | bound | 687 | 658 | p_c3_r0_pad_m2 |
| 3.842 | 536.1 | p_c3_r0_pad_m2 | direct runs | 774.9 | n_c3_pad_m2 | bound | 605 | 536.1 | p_c3_r0_pad_m2 |
| 5.378 | 410.9 | p_c3_r0_pad_m2 | direct runs | 507.8 | n_c0_pad_m2 | direct runs | 519.7 | 410.9 | p_c3_r0_pad_m2 |
| 7.53 | 311.6 | p_c3_r0_pad_m2 | settled edges | 340.2 | n_c3_pad_m2 | direct runs | 434.8 | 311.6 | p_c3_r0_pad_m2 |
| 10.54 | 231.8 | p_c3_r0_pad_m2 | settled edges | 232.1 | n_c3_pad_m2 | settled edges | 354.1 | 231.8 | p_c3_r0_pad_m2 |
| 14.76 | 170.1 | p_c3_r0_pad_m2 | settled edges | 160.4 | n_c3_pad_m2 | settled edges | 281.3 | 160.4 | n_c3_pad_m2 |
| 20.66 | 123.7 | p_c0_r0_pad_m2 | settled edges | 112 | n_c0_pad_m2 | settled edges | 218.4 | 112 | n_c0_pad_m2 |
| 28.93 | 89.36 | p_c3_r0_pad_m2 | settled edges | 78.71 | n_c3_pad_m2 | settled edges | 166.4 | 78.71 | n_c3_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.44 pF | secant steps with direct runs: 22.9 pF passes at a use of 0.9974, 23.07 pF fails; rounded down by 2% |
| max_transition | 3.644 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.987 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 714.7 | p_c0_r0_pad_m2 | bound | 2.11e+04 | n_c0_pad_m2 | bound | 796.8 | 714.7 | p_c0_r0_pad_m2 |
| 1.4 | 690.3 | p_c0_r0_pad_m2 | bound | 1.254e+04 | n_c0_pad_m2 | bound | 753.9 | 690.3 | p_c0_r0_pad_m2 |
| 1.96 | 657.2 | p_c0_r0_pad_m2 | bound | 7408 | n_c0_pad_m2 | bound | 706.6 | 657.2 | p_c0_r0_pad_m2 |
| 2.744 | 613.2 | p_c0_r0_pad_m2 | bound | 4371 | n_c0_pad_m2 | bound | 656 | 613.2 | p_c0_r0_pad_m2 |
| 3.842 | 557.8 | p_c0_r0_pad_m2 | bound | 2587 | n_c0_pad_m2 | bound | 602.2 | 557.8 | p_c0_r0_pad_m2 |
| 5.378 | 491.7 | p_c0_r0_pad_m2 | bound | 1546 | n_c0_pad_m2 | bound | 545.5 | 491.7 | p_c0_r0_pad_m2 |
| 7.53 | 454.5 | p_c0_r0_pad_m2 | direct runs | 938.4 | n_c0_pad_m2 | bound | 486.4 | 454.5 | p_c0_r0_pad_m2 |
| 10.54 | 348.9 | p_c0_r0_pad_m2 | direct runs | 583.3 | n_c0_pad_m2 | bound | 425.1 | 348.9 | p_c0_r0_pad_m2 |
| 14.76 | 271.7 | p_c0_r0_pad_m2 | direct runs | 372.8 | n_c0_pad_m2 | bound | 363.1 | 271.7 | p_c0_r0_pad_m2 |
| 20.66 | 208.8 | p_c0_r0_pad_m2 | settled edges | 244.8 | n_c0_pad_m2 | direct runs | 302.4 | 208.8 | p_c0_r0_pad_m2 |
| 28.93 | 156.7 | p_c0_r0_pad_m2 | settled edges | 164.5 | n_c0_pad_m2 | settled edges | 245.3 | 156.7 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.34 pF | secant steps with direct runs: 21.77 pF passes at a use of 0.9971, 22.21 pF fails; rounded down by 2% |
| max_transition | 2.026 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadTriOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1046 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 563.4 | p_c0_r0_pad_m2 | direct runs | 551.5 | n_c0_pad_m2 | direct runs | 724.7 | 551.5 | n_c0_pad_m2 |
| 1.4 | 420.4 | p_c0_r0_pad_m2 | direct runs | 392.5 | n_c0_pad_m2 | settled edges | 603.3 | 392.5 | n_c0_pad_m2 |
| 1.96 | 310.1 | p_c0_r0_pad_m2 | settled edges | 279.8 | n_c0_pad_m2 | settled edges | 489 | 279.8 | n_c0_pad_m2 |
| 2.744 | 226.7 | p_c0_r0_pad_m2 | settled edges | 199.7 | n_c0_pad_m2 | settled edges | 386.5 | 199.7 | n_c0_pad_m2 |
| 3.842 | 164.7 | p_c0_r0_pad_m2 | settled edges | 142.6 | n_c0_pad_m2 | settled edges | 298.9 | 142.6 | n_c0_pad_m2 |
| 5.378 | 119.1 | p_c0_r0_pad_m2 | settled edges | 101.9 | n_c0_pad_m2 | settled edges | 226.8 | 101.9 | n_c0_pad_m2 |
| 7.53 | 85.78 | p_c0_r0_pad_m2 | settled edges | 72.76 | n_c0_pad_m2 | settled edges | 169.6 | 72.76 | n_c0_pad_m2 |
| 10.54 | 61.65 | p_c0_r0_pad_m2 | settled edges | 51.98 | n_c0_pad_m2 | settled edges | 125.3 | 51.98 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.13 | n_c0_pad_m2 | settled edges | 91.8 | 37.13 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.72 pF | secant steps with direct runs: 10.94 pF passes at a use of 0.9992, 11.16 pF fails; rounded down by 2% |
| max_transition | 6.888 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.989 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1521 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1061 | p_c3_r0_pad_m2 | bound | 5160 | n_c0_pad_m2 | bound | 890.3 | 890.3 | settling |
| 1.4 | 941.5 | p_c0_r0_pad_m2 | bound | 3135 | n_c3_pad_m2 | bound | 826.8 | 826.8 | settling |
| 1.96 | 807.5 | p_c0_r0_pad_m2 | bound | 1925 | n_c0_pad_m2 | bound | 757.6 | 757.6 | settling |
| 2.744 | 668.2 | p_c3_r0_pad_m2 | bound | 1204 | n_c3_pad_m2 | bound | 682.1 | 668.2 | p_c3_r0_pad_m2 |
| 3.842 | 541.7 | p_c3_r0_pad_m2 | direct runs | 770.9 | n_c0_pad_m2 | bound | 601.1 | 541.7 | p_c3_r0_pad_m2 |
| 5.378 | 414 | p_c0_r0_pad_m2 | direct runs | 506 | n_c3_pad_m2 | direct runs | 517 | 414 | p_c0_r0_pad_m2 |
| 7.53 | 313.1 | p_c3_r0_pad_m2 | direct runs | 339.4 | n_c3_pad_m2 | direct runs | 432.8 | 313.1 | p_c3_r0_pad_m2 |
| 10.54 | 232.5 | p_c3_r0_pad_m2 | settled edges | 231.7 | n_c3_pad_m2 | settled edges | 352.8 | 231.7 | n_c3_pad_m2 |
| 14.76 | 170.4 | p_c3_r0_pad_m2 | settled edges | 160.2 | n_c0_pad_m2 | settled edges | 280.5 | 160.2 | n_c0_pad_m2 |
| 20.66 | 123.8 | p_c0_r0_pad_m2 | settled edges | 111.9 | n_c0_pad_m2 | settled edges | 217.9 | 111.9 | n_c0_pad_m2 |
| 28.93 | 89.41 | p_c0_r0_pad_m2 | settled edges | 78.68 | n_c0_pad_m2 | settled edges | 166.1 | 78.68 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.43 pF | secant steps with direct runs: 22.89 pF passes at a use of 0.9974, 23.06 pF fails; rounded down by 2% |
| max_transition | 3.642 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.987 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2075 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 731.5 | p_c0_r0_pad_m2 | bound | 2.099e+04 | n_c0_pad_m2 | bound | 791.2 | 731.5 | p_c0_r0_pad_m2 |
| 1.4 | 705.8 | p_c0_r0_pad_m2 | bound | 1.246e+04 | n_c0_pad_m2 | bound | 748 | 705.8 | p_c0_r0_pad_m2 |
| 1.96 | 670.8 | p_c0_r0_pad_m2 | bound | 7362 | n_c0_pad_m2 | bound | 701.8 | 670.8 | p_c0_r0_pad_m2 |
| 2.744 | 624.8 | p_c0_r0_pad_m2 | bound | 4343 | n_c0_pad_m2 | bound | 651.6 | 624.8 | p_c0_r0_pad_m2 |
| 3.842 | 566.9 | p_c0_r0_pad_m2 | bound | 2572 | n_c0_pad_m2 | bound | 598.4 | 566.9 | p_c0_r0_pad_m2 |
| 5.378 | 498.4 | p_c0_r0_pad_m2 | bound | 1537 | n_c0_pad_m2 | bound | 542.5 | 498.4 | p_c0_r0_pad_m2 |
| 7.53 | 459.1 | p_c0_r0_pad_m2 | direct runs | 934.2 | n_c0_pad_m2 | bound | 483.9 | 459.1 | p_c0_r0_pad_m2 |
| 10.54 | 351.7 | p_c0_r0_pad_m2 | direct runs | 581.3 | n_c0_pad_m2 | bound | 423.3 | 351.7 | p_c0_r0_pad_m2 |
| 14.76 | 273.2 | p_c0_r0_pad_m2 | direct runs | 371.9 | n_c0_pad_m2 | bound | 361.8 | 273.2 | p_c0_r0_pad_m2 |
| 20.66 | 209.5 | p_c0_r0_pad_m2 | settled edges | 244.4 | n_c0_pad_m2 | direct runs | 301.4 | 209.5 | p_c0_r0_pad_m2 |
| 28.93 | 157.1 | p_c0_r0_pad_m2 | settled edges | 164.3 | n_c0_pad_m2 | settled edges | 244.7 | 157.1 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.42 pF | secant steps with direct runs: 21.86 pF passes at a use of 0.9971, 22.3 pF fails; rounded down by 2% |
| max_transition | 2.033 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadInOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1236 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 554.7 | p_c0_r0_pad_m2 | direct runs | 542 | n_c0_pad_m2 | direct runs | 717.8 | 542 | n_c0_pad_m2 |
| 1.4 | 415.5 | p_c0_r0_pad_m2 | settled edges | 387.6 | n_c0_pad_m2 | settled edges | 598.7 | 387.6 | n_c0_pad_m2 |
| 1.96 | 307.4 | p_c0_r0_pad_m2 | settled edges | 277.3 | n_c0_pad_m2 | settled edges | 486 | 277.3 | n_c0_pad_m2 |
| 2.744 | 225.3 | p_c0_r0_pad_m2 | settled edges | 198.4 | n_c0_pad_m2 | settled edges | 384.6 | 198.4 | n_c0_pad_m2 |
| 3.842 | 163.9 | p_c0_r0_pad_m2 | settled edges | 141.9 | n_c0_pad_m2 | settled edges | 297.7 | 141.9 | n_c0_pad_m2 |
| 5.378 | 118.6 | p_c0_r0_pad_m2 | settled edges | 101.5 | n_c0_pad_m2 | settled edges | 226.2 | 101.5 | n_c0_pad_m2 |
| 7.53 | 85.57 | p_c0_r0_pad_m2 | settled edges | 72.58 | n_c0_pad_m2 | settled edges | 169.2 | 72.58 | n_c0_pad_m2 |
| 10.54 | 61.54 | p_c0_r0_pad_m2 | settled edges | 51.89 | n_c0_pad_m2 | settled edges | 125.1 | 51.89 | n_c0_pad_m2 |
| 14.76 | 44.17 | p_c0_r0_pad_m2 | settled edges | 37.08 | n_c0_pad_m2 | settled edges | 91.69 | 37.08 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.7 pF | secant steps with direct runs: 10.92 pF passes at a use of 0.9991, 11.14 pF fails; rounded down by 2% |
| max_transition | 6.889 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.989 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.171 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1056 | p_c3_r0_pad_m2 | bound | 5049 | n_c3_pad_m2 | bound | 888.4 | 888.4 | settling |
| 1.4 | 937.8 | p_c0_r0_pad_m2 | bound | 3089 | n_c0_pad_m2 | bound | 825.2 | 825.2 | settling |
| 1.96 | 804.7 | p_c3_r0_pad_m2 | bound | 1906 | n_c3_pad_m2 | bound | 756.6 | 756.6 | settling |
| 2.744 | 666.2 | p_c0_r0_pad_m2 | bound | 1195 | n_c0_pad_m2 | bound | 681 | 666.2 | p_c0_r0_pad_m2 |
| 3.842 | 540.5 | p_c3_r0_pad_m2 | direct runs | 767.1 | n_c3_pad_m2 | bound | 600.3 | 540.5 | p_c3_r0_pad_m2 |
| 5.378 | 413.1 | p_c0_r0_pad_m2 | direct runs | 504.3 | n_c3_pad_m2 | direct runs | 516.3 | 413.1 | p_c0_r0_pad_m2 |
| 7.53 | 312.6 | p_c3_r0_pad_m2 | direct runs | 338.7 | n_c3_pad_m2 | direct runs | 432.3 | 312.6 | p_c3_r0_pad_m2 |
| 10.54 | 232.2 | p_c0_r0_pad_m2 | settled edges | 231.4 | n_c3_pad_m2 | settled edges | 352.4 | 231.4 | n_c3_pad_m2 |
| 14.76 | 170.3 | p_c0_r0_pad_m2 | settled edges | 160.1 | n_c0_pad_m2 | settled edges | 280.2 | 160.1 | n_c0_pad_m2 |
| 20.66 | 123.7 | p_c3_r0_pad_m2 | settled edges | 111.8 | n_c0_pad_m2 | settled edges | 217.8 | 111.8 | n_c0_pad_m2 |
| 28.93 | 89.36 | p_c3_r0_pad_m2 | settled edges | 78.63 | n_c3_pad_m2 | settled edges | 166 | 78.63 | n_c3_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.42 pF | secant steps with direct runs: 22.87 pF passes at a use of 0.9974, 23.04 pF fails; rounded down by 2% |
| max_transition | 3.643 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.987 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2264 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 730.5 | p_c0_r0_pad_m2 | bound | 2.05e+04 | n_c0_pad_m2 | bound | 789.6 | 730.5 | p_c0_r0_pad_m2 |
| 1.4 | 704.9 | p_c0_r0_pad_m2 | bound | 1.226e+04 | n_c0_pad_m2 | bound | 747.3 | 704.9 | p_c0_r0_pad_m2 |
| 1.96 | 670.1 | p_c0_r0_pad_m2 | bound | 7275 | n_c0_pad_m2 | bound | 701 | 670.1 | p_c0_r0_pad_m2 |
| 2.744 | 624 | p_c0_r0_pad_m2 | bound | 4307 | n_c0_pad_m2 | bound | 650.8 | 624 | p_c0_r0_pad_m2 |
| 3.842 | 566.2 | p_c0_r0_pad_m2 | bound | 2556 | n_c0_pad_m2 | bound | 597.8 | 566.2 | p_c0_r0_pad_m2 |
| 5.378 | 497.9 | p_c0_r0_pad_m2 | bound | 1531 | n_c0_pad_m2 | bound | 542 | 497.9 | p_c0_r0_pad_m2 |
| 7.53 | 458.9 | p_c0_r0_pad_m2 | direct runs | 931.6 | n_c0_pad_m2 | bound | 483.6 | 458.9 | p_c0_r0_pad_m2 |
| 10.54 | 351.7 | p_c0_r0_pad_m2 | direct runs | 580.2 | n_c0_pad_m2 | bound | 423.1 | 351.7 | p_c0_r0_pad_m2 |
| 14.76 | 273 | p_c0_r0_pad_m2 | direct runs | 371.4 | n_c0_pad_m2 | bound | 361.6 | 273 | p_c0_r0_pad_m2 |
| 20.66 | 209.4 | p_c0_r0_pad_m2 | settled edges | 244.2 | n_c0_pad_m2 | direct runs | 301.3 | 209.4 | p_c0_r0_pad_m2 |
| 28.93 | 157 | p_c0_r0_pad_m2 | settled edges | 164.2 | n_c0_pad_m2 | settled edges | 244.6 | 157 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.42 pF | secant steps with direct runs: 21.86 pF passes at a use of 0.9971, 22.3 pF fails; rounded down by 2% |
| max_transition | 2.034 ns | the pad's 10% to 90% transition at max_capacitance |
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

