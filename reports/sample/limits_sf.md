# Limits of sg13g2_IOPadInOut4mA at sf

Written by icpadlimits.flow from the toggle runs of this build at corner sf (sf, vdd 1.2 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

## Frequency against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.128 pF) to every load index and to max_capacitance. The average and RMS columns are the library's two em_max_toggle_rate tables, which it writes in toggles per ns. Each entry comes from settled edges where the pad comes within 1% of its rail within half a period at that rate, from direct square-wave runs where it does not, and stands as a bound, the settled-edge rate, where the pad no longer settles to 10% of its rail at that rate. The lowest rate of a load is the least of the three columns.

| Load (pF) | Average (per us) | Binding | Source | RMS (per us) | Binding | Source | Settling (per us) | Lowest (per us) | Binding |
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

## Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.46 pF | secant steps with direct runs: 14.76 pF passes at a use of 0.9971, 15.05 pF fails; rounded down by 2% |
| max_transition | 12.84 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.981 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

The process specification gives no peak current limit, so no peak limit is applied; peak currents are reported in the segment table.

## Sources of the limits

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

