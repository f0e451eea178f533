# Limits of sg13g2_IOPadInOut4mA at fs

Written by icpadlimits.flow from the toggle runs of this build at corner fs (fs, vdd 1.2 V, iovdd 3.3 V, 25 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

## Frequency against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1282 pF) to every load index and to max_capacitance. The average and RMS columns are the library's two em_max_toggle_rate tables, which it writes in toggles per ns. Each entry comes from settled edges where the pad comes within 1% of its rail within half a period at that rate, from direct square-wave runs where it does not, and stands as a bound, the settled-edge rate, where the pad no longer settles to 10% of its rail at that rate. The lowest rate of a load is the least of the three columns.

| Load (pF) | Average (per us) | Binding | Source | RMS (per us) | Binding | Source | Settling (per us) | Lowest (per us) | Binding |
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

## Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 14.78 pF | secant steps with direct runs: 15.08 pF passes at a use of 0.9984, 15.38 pF fails; rounded down by 2% |
| max_transition | 14.7 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.984 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

