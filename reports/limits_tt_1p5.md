# Limits at tt_1p5

Written by icpadlimits.flow from the toggle runs of this build at corner tt_1p5 (tt, vdd 1.5 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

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
| 1 | 609 | p_c0_r0_pad_m2 | bound | 925.7 | n_c0_pad_m2 | bound | 511.7 | 511.7 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 660.7 | n_c0_pad_m2 | bound | 425.2 | 425.2 | settling |
| 1.96 | 336.8 | p_c0_r0_pad_m2 | bound | 471.9 | n_c0_pad_m2 | bound | 343.9 | 336.8 | p_c0_r0_pad_m2 |
| 2.744 | 261.4 | p_c0_r0_pad_m2 | direct runs | 337.2 | n_c0_pad_m2 | bound | 271.3 | 261.4 | p_c0_r0_pad_m2 |
| 3.842 | 188.5 | p_c0_r0_pad_m2 | direct runs | 240.9 | n_c0_pad_m2 | bound | 209.4 | 188.5 | p_c0_r0_pad_m2 |
| 5.378 | 135.8 | p_c0_r0_pad_m2 | direct runs | 172.2 | n_c0_pad_m2 | bound | 158.7 | 135.8 | p_c0_r0_pad_m2 |
| 7.53 | 97.61 | p_c0_r0_pad_m2 | direct runs | 123 | n_c0_pad_m2 | bound | 118.5 | 97.61 | p_c0_r0_pad_m2 |
| 10.54 | 70.06 | p_c0_r0_pad_m2 | direct runs | 87.9 | n_c0_pad_m2 | bound | 87.51 | 70.06 | p_c0_r0_pad_m2 |
| 14.76 | 50.22 | p_c0_r0_pad_m2 | direct runs | 62.8 | n_c0_pad_m2 | bound | 64.05 | 50.22 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9914, 15.05 pF fails; rounded down by 2% |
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

## sg13g2_IOPadOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1180 | p_c3_r0_pad_m2 | bound | 8334 | n_c3_pad_m2 | bound | 649.3 | 649.3 | settling |
| 1.4 | 1043 | p_c0_r0_pad_m2 | bound | 5108 | n_c0_pad_m2 | bound | 602.7 | 602.7 | settling |
| 1.96 | 891.4 | p_c3_r0_pad_m2 | bound | 3162 | n_c3_pad_m2 | bound | 551.1 | 551.1 | settling |
| 2.744 | 735.2 | p_c3_r0_pad_m2 | bound | 1992 | n_c0_pad_m2 | bound | 494.5 | 494.5 | settling |
| 3.842 | 586 | p_c3_r0_pad_m2 | bound | 1284 | n_c3_pad_m2 | bound | 434 | 434 | settling |
| 5.378 | 453.3 | p_c0_r0_pad_m2 | bound | 846.8 | n_c3_pad_m2 | bound | 371.4 | 371.4 | settling |
| 7.53 | 342.4 | p_c0_r0_pad_m2 | bound | 570 | n_c0_pad_m2 | bound | 309.4 | 309.4 | settling |
| 10.54 | 254.1 | p_c0_r0_pad_m2 | bound | 390 | n_c0_pad_m2 | bound | 251 | 251 | settling |
| 14.76 | 197 | p_c3_r0_pad_m2 | direct runs | 270.2 | n_c0_pad_m2 | bound | 198.6 | 197 | p_c3_r0_pad_m2 |
| 20.66 | 141.9 | p_c3_r0_pad_m2 | direct runs | 188.9 | n_c0_pad_m2 | bound | 153.8 | 141.9 | p_c3_r0_pad_m2 |
| 28.93 | 102.1 | p_c0_r0_pad_m2 | direct runs | 132.9 | n_c3_pad_m2 | bound | 116.8 | 102.1 | p_c0_r0_pad_m2 |
| 40.5 | 73.24 | p_c3_r0_pad_m2 | direct runs | 93.95 | n_c0_pad_m2 | bound | 87.46 | 73.24 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.09 pF | secant steps with direct runs: 29.69 pF passes at a use of 0.9985, 30.28 pF fails; rounded down by 2% |
| max_transition | 6.735 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadOut30mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 841.4 | p_c0_r0_pad_m2 | bound | 3.346e+04 | n_c0_pad_m2 | bound | 584.8 | 584.8 | settling |
| 1.4 | 809.2 | p_c0_r0_pad_m2 | bound | 1.994e+04 | n_c0_pad_m2 | bound | 553.6 | 553.6 | settling |
| 1.96 | 765.9 | p_c0_r0_pad_m2 | bound | 1.182e+04 | n_c0_pad_m2 | bound | 519.1 | 519.1 | settling |
| 2.744 | 709.7 | p_c0_r0_pad_m2 | bound | 6999 | n_c0_pad_m2 | bound | 481.7 | 481.7 | settling |
| 3.842 | 640.1 | p_c0_r0_pad_m2 | bound | 4165 | n_c0_pad_m2 | bound | 441.8 | 441.8 | settling |
| 5.378 | 559.2 | p_c0_r0_pad_m2 | bound | 2505 | n_c0_pad_m2 | bound | 399.4 | 399.4 | settling |
| 7.53 | 471.5 | p_c0_r0_pad_m2 | bound | 1534 | n_c0_pad_m2 | bound | 354.8 | 354.8 | settling |
| 10.54 | 383.3 | p_c0_r0_pad_m2 | bound | 961.3 | n_c0_pad_m2 | bound | 308.6 | 308.6 | settling |
| 14.76 | 301.3 | p_c0_r0_pad_m2 | bound | 619 | n_c0_pad_m2 | bound | 262.1 | 262.1 | settling |
| 20.66 | 230.2 | p_c0_r0_pad_m2 | bound | 408.8 | n_c0_pad_m2 | bound | 217 | 217 | settling |
| 28.93 | 172.1 | p_c0_r0_pad_m2 | bound | 275.8 | n_c0_pad_m2 | bound | 175.1 | 172.1 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9860, 23.62 pF fails; rounded down by 2% |
| max_transition | 3.025 ns | the pad's 10% to 90% transition at max_capacitance |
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

## sg13g2_IOPadTriOut4mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.11 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 612.4 | p_c0_r0_pad_m2 | bound | 921.2 | n_c0_pad_m2 | bound | 507.3 | 507.3 | settling |
| 1.4 | 457.3 | p_c0_r0_pad_m2 | bound | 658.5 | n_c0_pad_m2 | bound | 422.1 | 422.1 | settling |
| 1.96 | 337.5 | p_c0_r0_pad_m2 | bound | 470.8 | n_c0_pad_m2 | bound | 341.9 | 337.5 | p_c0_r0_pad_m2 |
| 2.744 | 261.4 | p_c0_r0_pad_m2 | direct runs | 336.6 | n_c0_pad_m2 | bound | 270 | 261.4 | p_c0_r0_pad_m2 |
| 3.842 | 188.6 | p_c0_r0_pad_m2 | direct runs | 240.7 | n_c0_pad_m2 | bound | 208.6 | 188.6 | p_c0_r0_pad_m2 |
| 5.378 | 135.8 | p_c0_r0_pad_m2 | direct runs | 172 | n_c0_pad_m2 | bound | 158.3 | 135.8 | p_c0_r0_pad_m2 |
| 7.53 | 97.63 | p_c0_r0_pad_m2 | direct runs | 123 | n_c0_pad_m2 | bound | 118.3 | 97.63 | p_c0_r0_pad_m2 |
| 10.54 | 70.07 | p_c0_r0_pad_m2 | direct runs | 87.87 | n_c0_pad_m2 | bound | 87.38 | 70.07 | p_c0_r0_pad_m2 |
| 14.76 | 50.23 | p_c0_r0_pad_m2 | direct runs | 62.79 | n_c0_pad_m2 | bound | 63.98 | 50.23 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9913, 15.05 pF fails; rounded down by 2% |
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
| 1 | 1224 | p_c3_r0_pad_m2 | bound | 8215 | n_c3_pad_m2 | bound | 642.3 | 642.3 | settling |
| 1.4 | 1076 | p_c0_r0_pad_m2 | bound | 5043 | n_c0_pad_m2 | bound | 596.6 | 596.6 | settling |
| 1.96 | 913.4 | p_c0_r0_pad_m2 | bound | 3128 | n_c0_pad_m2 | bound | 545.9 | 545.9 | settling |
| 2.744 | 748.8 | p_c0_r0_pad_m2 | bound | 1975 | n_c3_pad_m2 | bound | 490.4 | 490.4 | settling |
| 3.842 | 593.7 | p_c3_r0_pad_m2 | bound | 1276 | n_c0_pad_m2 | bound | 430.8 | 430.8 | settling |
| 5.378 | 457.4 | p_c3_r0_pad_m2 | bound | 843 | n_c3_pad_m2 | bound | 369 | 369 | settling |
| 7.53 | 344.4 | p_c0_r0_pad_m2 | bound | 568.3 | n_c0_pad_m2 | bound | 307.7 | 307.7 | settling |
| 10.54 | 255 | p_c0_r0_pad_m2 | bound | 389.3 | n_c0_pad_m2 | bound | 249.9 | 249.9 | settling |
| 14.76 | 197.4 | p_c0_r0_pad_m2 | direct runs | 269.9 | n_c0_pad_m2 | bound | 198 | 197.4 | p_c0_r0_pad_m2 |
| 20.66 | 142.1 | p_c0_r0_pad_m2 | direct runs | 188.7 | n_c0_pad_m2 | bound | 153.4 | 142.1 | p_c0_r0_pad_m2 |
| 28.93 | 102.1 | p_c0_r0_pad_m2 | direct runs | 132.8 | n_c3_pad_m2 | bound | 116.6 | 102.1 | p_c0_r0_pad_m2 |
| 40.5 | 73.28 | p_c3_r0_pad_m2 | direct runs | 93.92 | n_c3_pad_m2 | bound | 87.32 | 73.28 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.12 pF | secant steps with direct runs: 29.71 pF passes at a use of 0.9986, 30.3 pF fails; rounded down by 2% |
| max_transition | 6.74 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 866.9 | p_c0_r0_pad_m2 | bound | 3.321e+04 | n_c0_pad_m2 | bound | 579.2 | 579.2 | settling |
| 1.4 | 832.4 | p_c0_r0_pad_m2 | bound | 1.978e+04 | n_c0_pad_m2 | bound | 548.4 | 548.4 | settling |
| 1.96 | 786.1 | p_c0_r0_pad_m2 | bound | 1.172e+04 | n_c0_pad_m2 | bound | 514.7 | 514.7 | settling |
| 2.744 | 726.5 | p_c0_r0_pad_m2 | bound | 6942 | n_c0_pad_m2 | bound | 477.9 | 477.9 | settling |
| 3.842 | 653.2 | p_c0_r0_pad_m2 | bound | 4133 | n_c0_pad_m2 | bound | 438.5 | 438.5 | settling |
| 5.378 | 568.6 | p_c0_r0_pad_m2 | bound | 2488 | n_c0_pad_m2 | bound | 396.6 | 396.6 | settling |
| 7.53 | 477.6 | p_c0_r0_pad_m2 | bound | 1525 | n_c0_pad_m2 | bound | 352.6 | 352.6 | settling |
| 10.54 | 387 | p_c0_r0_pad_m2 | bound | 957.2 | n_c0_pad_m2 | bound | 307 | 307 | settling |
| 14.76 | 303.3 | p_c0_r0_pad_m2 | bound | 617.1 | n_c0_pad_m2 | bound | 261 | 261 | settling |
| 20.66 | 231.3 | p_c0_r0_pad_m2 | bound | 408 | n_c0_pad_m2 | bound | 216.2 | 216.2 | settling |
| 28.93 | 172.6 | p_c0_r0_pad_m2 | bound | 275.4 | n_c0_pad_m2 | bound | 174.6 | 172.6 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9891, 23.62 pF fails; rounded down by 2% |
| max_transition | 3.026 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.896 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1283 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 603.2 | p_c0_r0_pad_m2 | bound | 905.8 | n_c0_pad_m2 | bound | 502.7 | 502.7 | settling |
| 1.4 | 452.1 | p_c0_r0_pad_m2 | bound | 650.4 | n_c0_pad_m2 | bound | 418.9 | 418.9 | settling |
| 1.96 | 334.6 | p_c0_r0_pad_m2 | bound | 466.6 | n_c0_pad_m2 | bound | 339.8 | 334.6 | p_c0_r0_pad_m2 |
| 2.744 | 259.8 | p_c0_r0_pad_m2 | direct runs | 334.5 | n_c0_pad_m2 | bound | 268.7 | 259.8 | p_c0_r0_pad_m2 |
| 3.842 | 187.7 | p_c0_r0_pad_m2 | direct runs | 239.6 | n_c0_pad_m2 | bound | 207.8 | 187.7 | p_c0_r0_pad_m2 |
| 5.378 | 135.4 | p_c0_r0_pad_m2 | direct runs | 171.5 | n_c0_pad_m2 | bound | 157.8 | 135.4 | p_c0_r0_pad_m2 |
| 7.53 | 97.41 | p_c0_r0_pad_m2 | direct runs | 122.7 | n_c0_pad_m2 | bound | 118 | 97.41 | p_c0_r0_pad_m2 |
| 10.54 | 69.96 | p_c0_r0_pad_m2 | direct runs | 87.72 | n_c0_pad_m2 | bound | 87.24 | 69.96 | p_c0_r0_pad_m2 |
| 14.76 | 50.17 | p_c0_r0_pad_m2 | direct runs | 62.71 | n_c0_pad_m2 | bound | 63.91 | 50.17 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9922, 15.05 pF fails; rounded down by 2% |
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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1781 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1218 | p_c0_r0_pad_m2 | bound | 8036 | n_c3_pad_m2 | bound | 640.4 | 640.4 | settling |
| 1.4 | 1071 | p_c3_r0_pad_m2 | bound | 4965 | n_c0_pad_m2 | bound | 595.1 | 595.1 | settling |
| 1.96 | 909.6 | p_c0_r0_pad_m2 | bound | 3094 | n_c3_pad_m2 | bound | 544.7 | 544.7 | settling |
| 2.744 | 746.1 | p_c0_r0_pad_m2 | bound | 1960 | n_c3_pad_m2 | bound | 489.4 | 489.4 | settling |
| 3.842 | 591.9 | p_c0_r0_pad_m2 | bound | 1269 | n_c3_pad_m2 | bound | 430 | 430 | settling |
| 5.378 | 456.2 | p_c3_r0_pad_m2 | bound | 840 | n_c0_pad_m2 | bound | 368.4 | 368.4 | settling |
| 7.53 | 343.7 | p_c3_r0_pad_m2 | bound | 566.9 | n_c3_pad_m2 | bound | 307.3 | 307.3 | settling |
| 10.54 | 254.6 | p_c3_r0_pad_m2 | bound | 388.6 | n_c3_pad_m2 | bound | 249.6 | 249.6 | settling |
| 14.76 | 197.2 | p_c0_r0_pad_m2 | direct runs | 269.5 | n_c3_pad_m2 | bound | 197.8 | 197.2 | p_c0_r0_pad_m2 |
| 20.66 | 142 | p_c0_r0_pad_m2 | direct runs | 188.6 | n_c3_pad_m2 | bound | 153.3 | 142 | p_c0_r0_pad_m2 |
| 28.93 | 102.1 | p_c3_r0_pad_m2 | direct runs | 132.8 | n_c0_pad_m2 | bound | 116.5 | 102.1 | p_c3_r0_pad_m2 |
| 40.5 | 73.25 | p_c3_r0_pad_m2 | direct runs | 93.88 | n_c3_pad_m2 | bound | 87.29 | 73.25 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.1 pF | secant steps with direct runs: 29.69 pF passes at a use of 0.9986, 30.29 pF fails; rounded down by 2% |
| max_transition | 6.74 ns | the pad's 10% to 90% transition at max_capacitance |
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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2362 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 865.6 | p_c0_r0_pad_m2 | bound | 3.243e+04 | n_c0_pad_m2 | bound | 578.1 | 578.1 | settling |
| 1.4 | 831.1 | p_c0_r0_pad_m2 | bound | 1.944e+04 | n_c0_pad_m2 | bound | 547.7 | 547.7 | settling |
| 1.96 | 784.9 | p_c0_r0_pad_m2 | bound | 1.157e+04 | n_c0_pad_m2 | bound | 513.9 | 513.9 | settling |
| 2.744 | 725.4 | p_c0_r0_pad_m2 | bound | 6880 | n_c0_pad_m2 | bound | 477.3 | 477.3 | settling |
| 3.842 | 652.3 | p_c0_r0_pad_m2 | bound | 4107 | n_c0_pad_m2 | bound | 438 | 438 | settling |
| 5.378 | 567.8 | p_c0_r0_pad_m2 | bound | 2478 | n_c0_pad_m2 | bound | 396.3 | 396.3 | settling |
| 7.53 | 477 | p_c0_r0_pad_m2 | bound | 1521 | n_c0_pad_m2 | bound | 352.4 | 352.4 | settling |
| 10.54 | 386.6 | p_c0_r0_pad_m2 | bound | 955.2 | n_c0_pad_m2 | bound | 306.8 | 306.8 | settling |
| 14.76 | 303.1 | p_c0_r0_pad_m2 | bound | 616.2 | n_c0_pad_m2 | bound | 260.8 | 260.8 | settling |
| 20.66 | 231.1 | p_c0_r0_pad_m2 | bound | 407.6 | n_c0_pad_m2 | bound | 216.1 | 216.1 | settling |
| 28.93 | 172.5 | p_c0_r0_pad_m2 | bound | 275.2 | n_c0_pad_m2 | bound | 174.5 | 172.5 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9894, 23.62 pF fails; rounded down by 2% |
| max_transition | 3.027 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.896 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

