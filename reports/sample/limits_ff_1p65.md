# Limits of sg13g2_IOPadInOut4mA at ff_1p65

Written by icpadlimits.flow from the toggle runs of this build at corner ff_1p65 (ff, vdd 1.65 V, iovdd 3.6 V, -40 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

## Frequency against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1236 pF) to every load index and to max_capacitance. The average and RMS columns are the library's two em_max_toggle_rate tables, which it writes in toggles per ns. Each entry comes from settled edges where the pad comes within 1% of its rail within half a period at that rate, from direct square-wave runs where it does not, and stands as a bound, the settled-edge rate, where the pad no longer settles to 10% of its rail at that rate. The lowest rate of a load is the least of the three columns.

| Load (pF) | Average (per us) | Binding | Source | RMS (per us) | Binding | Source | Settling (per us) | Lowest (per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 554.7 | p_c0_r0_pad_m2 | direct runs | 542 | n_c0_pad_m2 | direct runs | 718.8 | 542 | n_c0_pad_m2 |
| 1.4 | 415.5 | p_c0_r0_pad_m2 | settled edges | 387.6 | n_c0_pad_m2 | settled edges | 599.3 | 387.6 | n_c0_pad_m2 |
| 1.96 | 307.4 | p_c0_r0_pad_m2 | settled edges | 277.3 | n_c0_pad_m2 | settled edges | 486.4 | 277.3 | n_c0_pad_m2 |
| 2.744 | 225.3 | p_c0_r0_pad_m2 | settled edges | 198.4 | n_c0_pad_m2 | settled edges | 384.9 | 198.4 | n_c0_pad_m2 |
| 3.842 | 163.9 | p_c0_r0_pad_m2 | settled edges | 141.9 | n_c0_pad_m2 | settled edges | 297.9 | 141.9 | n_c0_pad_m2 |
| 5.378 | 118.6 | p_c0_r0_pad_m2 | settled edges | 101.5 | n_c0_pad_m2 | settled edges | 226.3 | 101.5 | n_c0_pad_m2 |
| 7.53 | 85.57 | p_c0_r0_pad_m2 | settled edges | 72.58 | n_c0_pad_m2 | settled edges | 169.3 | 72.58 | n_c0_pad_m2 |
| 10.54 | 61.54 | p_c0_r0_pad_m2 | settled edges | 51.89 | n_c0_pad_m2 | settled edges | 125.2 | 51.89 | n_c0_pad_m2 |
| 14.76 | 44.17 | p_c0_r0_pad_m2 | settled edges | 37.08 | n_c0_pad_m2 | settled edges | 91.71 | 37.08 | n_c0_pad_m2 |

## Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.7 pF | secant steps with direct runs: 10.92 pF passes at a use of 0.9991, 11.14 pF fails; rounded down by 2% |
| max_transition | 6.889 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.989 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

