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
| 1 | 609 | p_c0_r0_pad_m2 | bound | 925.8 | n_c0_pad_m2 | bound | 514.7 | 514.7 | settling |
| 1.4 | 455.8 | p_c0_r0_pad_m2 | bound | 660.7 | n_c0_pad_m2 | bound | 427.3 | 427.3 | settling |
| 1.96 | 336.8 | p_c0_r0_pad_m2 | bound | 471.9 | n_c0_pad_m2 | bound | 345.2 | 336.8 | p_c0_r0_pad_m2 |
| 2.744 | 261.2 | p_c0_r0_pad_m2 | direct runs | 337.2 | n_c0_pad_m2 | bound | 272.1 | 261.2 | p_c0_r0_pad_m2 |
| 3.842 | 188.4 | p_c0_r0_pad_m2 | direct runs | 240.9 | n_c0_pad_m2 | bound | 209.9 | 188.4 | p_c0_r0_pad_m2 |
| 5.378 | 135.7 | p_c0_r0_pad_m2 | direct runs | 172.2 | n_c0_pad_m2 | bound | 159 | 135.7 | p_c0_r0_pad_m2 |
| 7.53 | 97.6 | p_c0_r0_pad_m2 | direct runs | 123 | n_c0_pad_m2 | bound | 118.7 | 97.6 | p_c0_r0_pad_m2 |
| 10.54 | 70.06 | p_c0_r0_pad_m2 | direct runs | 87.9 | n_c0_pad_m2 | bound | 87.6 | 70.06 | p_c0_r0_pad_m2 |
| 14.76 | 50.22 | p_c0_r0_pad_m2 | direct runs | 62.8 | n_c0_pad_m2 | bound | 64.1 | 50.22 | p_c0_r0_pad_m2 |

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
| 1 | 1180 | p_c3_r0_pad_m2 | bound | 8334 | n_c0_pad_m2 | bound | 654.1 | 654.1 | settling |
| 1.4 | 1043 | p_c0_r0_pad_m2 | bound | 5108 | n_c0_pad_m2 | bound | 606.8 | 606.8 | settling |
| 1.96 | 891.4 | p_c3_r0_pad_m2 | bound | 3162 | n_c0_pad_m2 | bound | 554.5 | 554.5 | settling |
| 2.744 | 735.2 | p_c3_r0_pad_m2 | bound | 1992 | n_c3_pad_m2 | bound | 497.3 | 497.3 | settling |
| 3.842 | 586 | p_c3_r0_pad_m2 | bound | 1284 | n_c0_pad_m2 | bound | 436.1 | 436.1 | settling |
| 5.378 | 453.3 | p_c0_r0_pad_m2 | bound | 846.8 | n_c3_pad_m2 | bound | 372.9 | 372.9 | settling |
| 7.53 | 342.4 | p_c0_r0_pad_m2 | bound | 570 | n_c3_pad_m2 | bound | 310.5 | 310.5 | settling |
| 10.54 | 254.1 | p_c0_r0_pad_m2 | bound | 390 | n_c0_pad_m2 | bound | 251.7 | 251.7 | settling |
| 14.76 | 196.9 | p_c3_r0_pad_m2 | direct runs | 270.2 | n_c0_pad_m2 | bound | 199.1 | 196.9 | p_c3_r0_pad_m2 |
| 20.66 | 141.9 | p_c3_r0_pad_m2 | direct runs | 188.9 | n_c0_pad_m2 | bound | 154 | 141.9 | p_c3_r0_pad_m2 |
| 28.93 | 102.1 | p_c3_r0_pad_m2 | direct runs | 132.9 | n_c3_pad_m2 | bound | 117 | 102.1 | p_c3_r0_pad_m2 |
| 40.5 | 73.23 | p_c3_r0_pad_m2 | direct runs | 93.95 | n_c0_pad_m2 | bound | 87.54 | 73.23 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.09 pF | secant steps with direct runs: 29.68 pF passes at a use of 0.9985, 30.27 pF fails; rounded down by 2% |
| max_transition | 6.734 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 841.4 | p_c0_r0_pad_m2 | bound | 3.346e+04 | n_c0_pad_m2 | bound | 588.6 | 588.6 | settling |
| 1.4 | 809.2 | p_c0_r0_pad_m2 | bound | 1.994e+04 | n_c0_pad_m2 | bound | 557.1 | 557.1 | settling |
| 1.96 | 765.9 | p_c0_r0_pad_m2 | bound | 1.182e+04 | n_c0_pad_m2 | bound | 522.1 | 522.1 | settling |
| 2.744 | 709.6 | p_c0_r0_pad_m2 | bound | 6999 | n_c0_pad_m2 | bound | 484.4 | 484.4 | settling |
| 3.842 | 640.1 | p_c0_r0_pad_m2 | bound | 4165 | n_c0_pad_m2 | bound | 444 | 444 | settling |
| 5.378 | 559.2 | p_c0_r0_pad_m2 | bound | 2505 | n_c0_pad_m2 | bound | 401.2 | 401.2 | settling |
| 7.53 | 471.5 | p_c0_r0_pad_m2 | bound | 1534 | n_c0_pad_m2 | bound | 356.2 | 356.2 | settling |
| 10.54 | 383.3 | p_c0_r0_pad_m2 | bound | 961.3 | n_c0_pad_m2 | bound | 309.7 | 309.7 | settling |
| 14.76 | 301.3 | p_c0_r0_pad_m2 | bound | 619 | n_c0_pad_m2 | bound | 262.9 | 262.9 | settling |
| 20.66 | 230.2 | p_c0_r0_pad_m2 | bound | 408.8 | n_c0_pad_m2 | bound | 217.5 | 217.5 | settling |
| 28.93 | 172.1 | p_c0_r0_pad_m2 | bound | 275.8 | n_c0_pad_m2 | bound | 175.4 | 172.1 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9837, 23.62 pF fails; rounded down by 2% |
| max_transition | 3.026 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.899 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | 612.5 | p_c0_r0_pad_m2 | bound | 921.1 | n_c0_pad_m2 | bound | 507.8 | 507.8 | settling |
| 1.4 | 457.3 | p_c0_r0_pad_m2 | bound | 658.4 | n_c0_pad_m2 | bound | 422.5 | 422.5 | settling |
| 1.96 | 337.5 | p_c0_r0_pad_m2 | bound | 470.8 | n_c0_pad_m2 | bound | 342.1 | 337.5 | p_c0_r0_pad_m2 |
| 2.744 | 261.5 | p_c0_r0_pad_m2 | direct runs | 336.6 | n_c0_pad_m2 | bound | 270.1 | 261.5 | p_c0_r0_pad_m2 |
| 3.842 | 188.6 | p_c0_r0_pad_m2 | direct runs | 240.7 | n_c0_pad_m2 | bound | 208.7 | 188.6 | p_c0_r0_pad_m2 |
| 5.378 | 135.8 | p_c0_r0_pad_m2 | direct runs | 172 | n_c0_pad_m2 | bound | 158.3 | 135.8 | p_c0_r0_pad_m2 |
| 7.53 | 97.64 | p_c0_r0_pad_m2 | direct runs | 123 | n_c0_pad_m2 | bound | 118.3 | 97.64 | p_c0_r0_pad_m2 |
| 10.54 | 70.08 | p_c0_r0_pad_m2 | direct runs | 87.87 | n_c0_pad_m2 | bound | 87.4 | 70.08 | p_c0_r0_pad_m2 |
| 14.76 | 50.23 | p_c0_r0_pad_m2 | direct runs | 62.79 | n_c0_pad_m2 | bound | 63.99 | 50.23 | p_c0_r0_pad_m2 |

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
| 1 | 1226 | p_c3_r0_pad_m2 | bound | 8211 | n_c3_pad_m2 | bound | 643 | 643 | settling |
| 1.4 | 1077 | p_c3_r0_pad_m2 | bound | 5041 | n_c0_pad_m2 | bound | 597.3 | 597.3 | settling |
| 1.96 | 914.3 | p_c0_r0_pad_m2 | bound | 3127 | n_c0_pad_m2 | bound | 546.6 | 546.6 | settling |
| 2.744 | 749.3 | p_c0_r0_pad_m2 | bound | 1975 | n_c0_pad_m2 | bound | 490.9 | 490.9 | settling |
| 3.842 | 594 | p_c3_r0_pad_m2 | bound | 1275 | n_c0_pad_m2 | bound | 431.1 | 431.1 | settling |
| 5.378 | 457.5 | p_c3_r0_pad_m2 | bound | 842.9 | n_c3_pad_m2 | bound | 369.3 | 369.3 | settling |
| 7.53 | 344.5 | p_c3_r0_pad_m2 | bound | 568.3 | n_c0_pad_m2 | bound | 307.9 | 307.9 | settling |
| 10.54 | 255 | p_c0_r0_pad_m2 | bound | 389.2 | n_c0_pad_m2 | bound | 250 | 250 | settling |
| 14.76 | 197.4 | p_c0_r0_pad_m2 | direct runs | 269.8 | n_c0_pad_m2 | bound | 198 | 197.4 | p_c0_r0_pad_m2 |
| 20.66 | 142.1 | p_c3_r0_pad_m2 | direct runs | 188.7 | n_c0_pad_m2 | bound | 153.4 | 142.1 | p_c3_r0_pad_m2 |
| 28.93 | 102.2 | p_c3_r0_pad_m2 | direct runs | 132.8 | n_c3_pad_m2 | bound | 116.6 | 102.2 | p_c3_r0_pad_m2 |
| 40.5 | 73.28 | p_c0_r0_pad_m2 | direct runs | 93.92 | n_c3_pad_m2 | bound | 87.34 | 73.28 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.12 pF | secant steps with direct runs: 29.71 pF passes at a use of 0.9986, 30.31 pF fails; rounded down by 2% |
| max_transition | 6.741 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 867.9 | p_c0_r0_pad_m2 | bound | 3.32e+04 | n_c0_pad_m2 | bound | 579.8 | 579.8 | settling |
| 1.4 | 833.3 | p_c0_r0_pad_m2 | bound | 1.977e+04 | n_c0_pad_m2 | bound | 549.1 | 549.1 | settling |
| 1.96 | 786.9 | p_c0_r0_pad_m2 | bound | 1.172e+04 | n_c0_pad_m2 | bound | 515.2 | 515.2 | settling |
| 2.744 | 727.1 | p_c0_r0_pad_m2 | bound | 6940 | n_c0_pad_m2 | bound | 478.3 | 478.3 | settling |
| 3.842 | 653.7 | p_c0_r0_pad_m2 | bound | 4132 | n_c0_pad_m2 | bound | 438.9 | 438.9 | settling |
| 5.378 | 569 | p_c0_r0_pad_m2 | bound | 2488 | n_c0_pad_m2 | bound | 397 | 397 | settling |
| 7.53 | 477.8 | p_c0_r0_pad_m2 | bound | 1525 | n_c0_pad_m2 | bound | 352.9 | 352.9 | settling |
| 10.54 | 387.1 | p_c0_r0_pad_m2 | bound | 957 | n_c0_pad_m2 | bound | 307.2 | 307.2 | settling |
| 14.76 | 303.4 | p_c0_r0_pad_m2 | bound | 617 | n_c0_pad_m2 | bound | 261.1 | 261.1 | settling |
| 20.66 | 231.3 | p_c0_r0_pad_m2 | bound | 407.9 | n_c0_pad_m2 | bound | 216.3 | 216.3 | settling |
| 28.93 | 172.6 | p_c0_r0_pad_m2 | bound | 275.4 | n_c0_pad_m2 | bound | 174.6 | 172.6 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9887, 23.62 pF fails; rounded down by 2% |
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
| 1 | 603.3 | p_c0_r0_pad_m2 | bound | 905.6 | n_c0_pad_m2 | bound | 503.2 | 503.2 | settling |
| 1.4 | 452.2 | p_c0_r0_pad_m2 | bound | 650.4 | n_c0_pad_m2 | bound | 419.3 | 419.3 | settling |
| 1.96 | 334.7 | p_c0_r0_pad_m2 | bound | 466.6 | n_c0_pad_m2 | bound | 340 | 334.7 | p_c0_r0_pad_m2 |
| 2.744 | 259.9 | p_c0_r0_pad_m2 | direct runs | 334.5 | n_c0_pad_m2 | bound | 268.8 | 259.9 | p_c0_r0_pad_m2 |
| 3.842 | 187.8 | p_c0_r0_pad_m2 | direct runs | 239.6 | n_c0_pad_m2 | bound | 207.9 | 187.8 | p_c0_r0_pad_m2 |
| 5.378 | 135.4 | p_c0_r0_pad_m2 | direct runs | 171.5 | n_c0_pad_m2 | bound | 157.9 | 135.4 | p_c0_r0_pad_m2 |
| 7.53 | 97.41 | p_c0_r0_pad_m2 | direct runs | 122.7 | n_c0_pad_m2 | bound | 118.1 | 97.41 | p_c0_r0_pad_m2 |
| 10.54 | 69.96 | p_c0_r0_pad_m2 | direct runs | 87.72 | n_c0_pad_m2 | bound | 87.26 | 69.96 | p_c0_r0_pad_m2 |
| 14.76 | 50.17 | p_c0_r0_pad_m2 | direct runs | 62.71 | n_c0_pad_m2 | bound | 63.92 | 50.17 | p_c0_r0_pad_m2 |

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
| 1 | 1220 | p_c0_r0_pad_m2 | bound | 8031 | n_c3_pad_m2 | bound | 641.2 | 641.2 | settling |
| 1.4 | 1072 | p_c3_r0_pad_m2 | bound | 4963 | n_c0_pad_m2 | bound | 595.8 | 595.8 | settling |
| 1.96 | 910.4 | p_c0_r0_pad_m2 | bound | 3093 | n_c3_pad_m2 | bound | 545.3 | 545.3 | settling |
| 2.744 | 746.6 | p_c0_r0_pad_m2 | bound | 1960 | n_c3_pad_m2 | bound | 489.9 | 489.9 | settling |
| 3.842 | 592.2 | p_c0_r0_pad_m2 | bound | 1269 | n_c0_pad_m2 | bound | 430.3 | 430.3 | settling |
| 5.378 | 456.4 | p_c3_r0_pad_m2 | bound | 839.9 | n_c3_pad_m2 | bound | 368.7 | 368.7 | settling |
| 7.53 | 343.8 | p_c3_r0_pad_m2 | bound | 566.9 | n_c3_pad_m2 | bound | 307.5 | 307.5 | settling |
| 10.54 | 254.6 | p_c3_r0_pad_m2 | bound | 388.6 | n_c0_pad_m2 | bound | 249.7 | 249.7 | settling |
| 14.76 | 197.2 | p_c0_r0_pad_m2 | direct runs | 269.5 | n_c0_pad_m2 | bound | 197.8 | 197.2 | p_c0_r0_pad_m2 |
| 20.66 | 142 | p_c0_r0_pad_m2 | direct runs | 188.6 | n_c3_pad_m2 | bound | 153.3 | 142 | p_c0_r0_pad_m2 |
| 28.93 | 102.1 | p_c0_r0_pad_m2 | direct runs | 132.8 | n_c0_pad_m2 | bound | 116.6 | 102.1 | p_c0_r0_pad_m2 |
| 40.5 | 73.25 | p_c3_r0_pad_m2 | direct runs | 93.88 | n_c3_pad_m2 | bound | 87.3 | 73.25 | p_c3_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 29.1 pF | secant steps with direct runs: 29.69 pF passes at a use of 0.9986, 30.29 pF fails; rounded down by 2% |
| max_transition | 6.741 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 866.6 | p_c0_r0_pad_m2 | bound | 3.242e+04 | n_c0_pad_m2 | bound | 579 | 579 | settling |
| 1.4 | 832 | p_c0_r0_pad_m2 | bound | 1.944e+04 | n_c0_pad_m2 | bound | 548.3 | 548.3 | settling |
| 1.96 | 785.7 | p_c0_r0_pad_m2 | bound | 1.157e+04 | n_c0_pad_m2 | bound | 514.5 | 514.5 | settling |
| 2.744 | 726 | p_c0_r0_pad_m2 | bound | 6878 | n_c0_pad_m2 | bound | 477.7 | 477.7 | settling |
| 3.842 | 652.7 | p_c0_r0_pad_m2 | bound | 4106 | n_c0_pad_m2 | bound | 438.4 | 438.4 | settling |
| 5.378 | 568.2 | p_c0_r0_pad_m2 | bound | 2477 | n_c0_pad_m2 | bound | 396.6 | 396.6 | settling |
| 7.53 | 477.3 | p_c0_r0_pad_m2 | bound | 1520 | n_c0_pad_m2 | bound | 352.6 | 352.6 | settling |
| 10.54 | 386.7 | p_c0_r0_pad_m2 | bound | 955.1 | n_c0_pad_m2 | bound | 307 | 307 | settling |
| 14.76 | 303.1 | p_c0_r0_pad_m2 | bound | 616.1 | n_c0_pad_m2 | bound | 261 | 261 | settling |
| 20.66 | 231.2 | p_c0_r0_pad_m2 | bound | 407.6 | n_c0_pad_m2 | bound | 216.2 | 216.2 | settling |
| 28.93 | 172.6 | p_c0_r0_pad_m2 | bound | 275.2 | n_c0_pad_m2 | bound | 174.6 | 172.6 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.71 pF | secant steps with direct runs: 23.18 pF passes at a use of 0.9890, 23.62 pF fails; rounded down by 2% |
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

