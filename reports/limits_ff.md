# Limits at ff

Written by icpadlimits.flow from the toggle runs of this build at corner ff (ff, vdd 1.32 V, iovdd 3.6 V, -40 C). Current limits take the wire at 105 C. The DC current limits are the document's, rated at 105 C.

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
| 1 | 560.9 | p_c0_r0_pad_m2 | direct runs | 554.8 | n_c0_pad_m2 | direct runs | 712.2 | 554.8 | n_c0_pad_m2 |
| 1.4 | 419.3 | p_c0_r0_pad_m2 | direct runs | 394.2 | n_c0_pad_m2 | settled edges | 594.8 | 394.2 | n_c0_pad_m2 |
| 1.96 | 309.6 | p_c0_r0_pad_m2 | settled edges | 280.7 | n_c0_pad_m2 | settled edges | 483.4 | 280.7 | n_c0_pad_m2 |
| 2.744 | 226.5 | p_c0_r0_pad_m2 | settled edges | 200.1 | n_c0_pad_m2 | settled edges | 383 | 200.1 | n_c0_pad_m2 |
| 3.842 | 164.6 | p_c0_r0_pad_m2 | settled edges | 142.8 | n_c0_pad_m2 | settled edges | 296.7 | 142.8 | n_c0_pad_m2 |
| 5.378 | 119 | p_c0_r0_pad_m2 | settled edges | 102 | n_c0_pad_m2 | settled edges | 225.6 | 102 | n_c0_pad_m2 |
| 7.53 | 85.76 | p_c0_r0_pad_m2 | settled edges | 72.81 | n_c0_pad_m2 | settled edges | 168.9 | 72.81 | n_c0_pad_m2 |
| 10.54 | 61.64 | p_c0_r0_pad_m2 | settled edges | 52 | n_c0_pad_m2 | settled edges | 125 | 52 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.14 | n_c0_pad_m2 | settled edges | 91.61 | 37.14 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.73 pF | secant steps with direct runs: 10.95 pF passes at a use of 0.9992, 11.17 pF fails; rounded down by 2% |
| max_transition | 6.891 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 1044 | p_c3_r0_pad_m2 | bound | 5193 | n_c0_pad_m2 | bound | 871.7 | 871.7 | settling |
| 1.4 | 928.7 | p_c0_r0_pad_m2 | bound | 3155 | n_c3_pad_m2 | bound | 810.8 | 810.8 | settling |
| 1.96 | 798.7 | p_c3_r0_pad_m2 | bound | 1936 | n_c3_pad_m2 | bound | 744.1 | 744.1 | settling |
| 2.744 | 662.7 | p_c3_r0_pad_m2 | bound | 1209 | n_c3_pad_m2 | bound | 671.2 | 662.7 | p_c3_r0_pad_m2 |
| 3.842 | 536.9 | p_c3_r0_pad_m2 | direct runs | 773.4 | n_c0_pad_m2 | bound | 592.7 | 536.9 | p_c3_r0_pad_m2 |
| 5.378 | 412.3 | p_c0_r0_pad_m2 | direct runs | 507.2 | n_c3_pad_m2 | direct runs | 510.6 | 412.3 | p_c0_r0_pad_m2 |
| 7.53 | 312.3 | p_c3_r0_pad_m2 | direct runs | 340 | n_c0_pad_m2 | direct runs | 428.4 | 312.3 | p_c3_r0_pad_m2 |
| 10.54 | 232.2 | p_c3_r0_pad_m2 | settled edges | 231.9 | n_c3_pad_m2 | settled edges | 349.9 | 231.9 | n_c3_pad_m2 |
| 14.76 | 170.3 | p_c3_r0_pad_m2 | settled edges | 160.4 | n_c0_pad_m2 | settled edges | 278.6 | 160.4 | n_c0_pad_m2 |
| 20.66 | 123.8 | p_c0_r0_pad_m2 | settled edges | 112 | n_c3_pad_m2 | settled edges | 216.8 | 112 | n_c3_pad_m2 |
| 28.93 | 89.38 | p_c3_r0_pad_m2 | settled edges | 78.7 | n_c3_pad_m2 | settled edges | 165.5 | 78.7 | n_c3_pad_m2 |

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
| 1 | 721.4 | p_c0_r0_pad_m2 | bound | 2.104e+04 | n_c0_pad_m2 | bound | 775.6 | 721.4 | p_c0_r0_pad_m2 |
| 1.4 | 696.5 | p_c0_r0_pad_m2 | bound | 1.25e+04 | n_c0_pad_m2 | bound | 735.2 | 696.5 | p_c0_r0_pad_m2 |
| 1.96 | 662.6 | p_c0_r0_pad_m2 | bound | 7388 | n_c0_pad_m2 | bound | 690.1 | 662.6 | p_c0_r0_pad_m2 |
| 2.744 | 617.9 | p_c0_r0_pad_m2 | bound | 4359 | n_c0_pad_m2 | bound | 641.6 | 617.9 | p_c0_r0_pad_m2 |
| 3.842 | 561.5 | p_c0_r0_pad_m2 | bound | 2581 | n_c0_pad_m2 | bound | 590 | 561.5 | p_c0_r0_pad_m2 |
| 5.378 | 494.4 | p_c0_r0_pad_m2 | bound | 1542 | n_c0_pad_m2 | bound | 535.5 | 494.4 | p_c0_r0_pad_m2 |
| 7.53 | 449.8 | p_c0_r0_pad_m2 | direct runs | 936.8 | n_c0_pad_m2 | bound | 478.4 | 449.8 | p_c0_r0_pad_m2 |
| 10.54 | 349.2 | p_c0_r0_pad_m2 | direct runs | 582.5 | n_c0_pad_m2 | bound | 419 | 349.2 | p_c0_r0_pad_m2 |
| 14.76 | 272.3 | p_c0_r0_pad_m2 | direct runs | 372.5 | n_c0_pad_m2 | bound | 358.7 | 272.3 | p_c0_r0_pad_m2 |
| 20.66 | 209.1 | p_c0_r0_pad_m2 | settled edges | 244.7 | n_c0_pad_m2 | direct runs | 299.3 | 209.1 | p_c0_r0_pad_m2 |
| 28.93 | 156.9 | p_c0_r0_pad_m2 | settled edges | 164.4 | n_c0_pad_m2 | settled edges | 243.3 | 156.9 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.36 pF | secant steps with direct runs: 21.8 pF passes at a use of 0.9970, 22.23 pF fails; rounded down by 2% |
| max_transition | 2.027 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 565.2 | p_c0_r0_pad_m2 | direct runs | 551.3 | n_c0_pad_m2 | direct runs | 705 | 551.3 | n_c0_pad_m2 |
| 1.4 | 421.2 | p_c0_r0_pad_m2 | direct runs | 392.4 | n_c0_pad_m2 | settled edges | 589.6 | 392.4 | n_c0_pad_m2 |
| 1.96 | 310.4 | p_c0_r0_pad_m2 | settled edges | 279.8 | n_c0_pad_m2 | settled edges | 480 | 279.8 | n_c0_pad_m2 |
| 2.744 | 226.9 | p_c0_r0_pad_m2 | settled edges | 199.7 | n_c0_pad_m2 | settled edges | 380.8 | 199.7 | n_c0_pad_m2 |
| 3.842 | 164.7 | p_c0_r0_pad_m2 | settled edges | 142.6 | n_c0_pad_m2 | settled edges | 295.5 | 142.6 | n_c0_pad_m2 |
| 5.378 | 119.1 | p_c0_r0_pad_m2 | settled edges | 101.9 | n_c0_pad_m2 | settled edges | 224.9 | 101.9 | n_c0_pad_m2 |
| 7.53 | 85.78 | p_c0_r0_pad_m2 | settled edges | 72.76 | n_c0_pad_m2 | settled edges | 168.5 | 72.76 | n_c0_pad_m2 |
| 10.54 | 61.65 | p_c0_r0_pad_m2 | settled edges | 51.98 | n_c0_pad_m2 | settled edges | 124.7 | 51.98 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.13 | n_c0_pad_m2 | settled edges | 91.48 | 37.13 | n_c0_pad_m2 |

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
| 1 | 1097 | p_c3_r0_pad_m2 | bound | 5096 | n_c3_pad_m2 | bound | 860.8 | 860.8 | settling |
| 1.4 | 967.9 | p_c0_r0_pad_m2 | bound | 3102 | n_c0_pad_m2 | bound | 801.6 | 801.6 | settling |
| 1.96 | 825.5 | p_c0_r0_pad_m2 | bound | 1908 | n_c0_pad_m2 | bound | 736.2 | 736.2 | settling |
| 2.744 | 679.4 | p_c3_r0_pad_m2 | bound | 1195 | n_c3_pad_m2 | bound | 664.7 | 664.7 | settling |
| 3.842 | 546.2 | p_c3_r0_pad_m2 | direct runs | 766.9 | n_c0_pad_m2 | bound | 587.7 | 546.2 | p_c3_r0_pad_m2 |
| 5.378 | 417.3 | p_c0_r0_pad_m2 | direct runs | 504.1 | n_c3_pad_m2 | direct runs | 506.9 | 417.3 | p_c0_r0_pad_m2 |
| 7.53 | 314.8 | p_c0_r0_pad_m2 | direct runs | 338.6 | n_c0_pad_m2 | direct runs | 425.7 | 314.8 | p_c0_r0_pad_m2 |
| 10.54 | 233.3 | p_c3_r0_pad_m2 | settled edges | 231.3 | n_c3_pad_m2 | settled edges | 348.1 | 231.3 | n_c3_pad_m2 |
| 14.76 | 170.8 | p_c3_r0_pad_m2 | settled edges | 160.1 | n_c3_pad_m2 | settled edges | 277.4 | 160.1 | n_c3_pad_m2 |
| 20.66 | 124 | p_c0_r0_pad_m2 | settled edges | 111.8 | n_c3_pad_m2 | settled edges | 216.1 | 111.8 | n_c3_pad_m2 |
| 28.93 | 89.47 | p_c0_r0_pad_m2 | settled edges | 78.65 | n_c0_pad_m2 | settled edges | 165.1 | 78.65 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.42 pF | secant steps with direct runs: 22.88 pF passes at a use of 0.9974, 23.05 pF fails; rounded down by 2% |
| max_transition | 3.641 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 749.8 | p_c0_r0_pad_m2 | bound | 2.085e+04 | n_c0_pad_m2 | bound | 768 | 749.8 | p_c0_r0_pad_m2 |
| 1.4 | 722.6 | p_c0_r0_pad_m2 | bound | 1.238e+04 | n_c0_pad_m2 | bound | 727.4 | 722.6 | p_c0_r0_pad_m2 |
| 1.96 | 685.7 | p_c0_r0_pad_m2 | bound | 7310 | n_c0_pad_m2 | bound | 683.3 | 683.3 | settling |
| 2.744 | 637.2 | p_c0_r0_pad_m2 | bound | 4314 | n_c0_pad_m2 | bound | 635.7 | 635.7 | settling |
| 3.842 | 576.7 | p_c0_r0_pad_m2 | bound | 2555 | n_c0_pad_m2 | bound | 585 | 576.7 | p_c0_r0_pad_m2 |
| 5.378 | 505.6 | p_c0_r0_pad_m2 | bound | 1528 | n_c0_pad_m2 | bound | 531.4 | 505.6 | p_c0_r0_pad_m2 |
| 7.53 | 458.1 | p_c0_r0_pad_m2 | direct runs | 929.8 | n_c0_pad_m2 | bound | 475.1 | 458.1 | p_c0_r0_pad_m2 |
| 10.54 | 353.8 | p_c0_r0_pad_m2 | direct runs | 579.1 | n_c0_pad_m2 | bound | 416.6 | 353.8 | p_c0_r0_pad_m2 |
| 14.76 | 274.8 | p_c0_r0_pad_m2 | direct runs | 370.9 | n_c0_pad_m2 | bound | 356.8 | 274.8 | p_c0_r0_pad_m2 |
| 20.66 | 210.4 | p_c0_r0_pad_m2 | settled edges | 244 | n_c0_pad_m2 | direct runs | 298 | 210.4 | p_c0_r0_pad_m2 |
| 28.93 | 157.5 | p_c0_r0_pad_m2 | settled edges | 164.1 | n_c0_pad_m2 | settled edges | 242.4 | 157.5 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.5 pF | secant steps with direct runs: 21.94 pF passes at a use of 0.9971, 22.38 pF fails; rounded down by 2% |
| max_transition | 2.039 ns | the pad's 10% to 90% transition at max_capacitance |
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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1234 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 556.5 | p_c0_r0_pad_m2 | direct runs | 541.8 | n_c0_pad_m2 | direct runs | 698.6 | 541.8 | n_c0_pad_m2 |
| 1.4 | 416.3 | p_c0_r0_pad_m2 | direct runs | 387.5 | n_c0_pad_m2 | settled edges | 585.2 | 387.5 | n_c0_pad_m2 |
| 1.96 | 307.7 | p_c0_r0_pad_m2 | settled edges | 277.3 | n_c0_pad_m2 | settled edges | 477 | 277.3 | n_c0_pad_m2 |
| 2.744 | 225.4 | p_c0_r0_pad_m2 | settled edges | 198.4 | n_c0_pad_m2 | settled edges | 379 | 198.4 | n_c0_pad_m2 |
| 3.842 | 164 | p_c0_r0_pad_m2 | settled edges | 141.9 | n_c0_pad_m2 | settled edges | 294.3 | 141.9 | n_c0_pad_m2 |
| 5.378 | 118.7 | p_c0_r0_pad_m2 | settled edges | 101.5 | n_c0_pad_m2 | settled edges | 224.2 | 101.5 | n_c0_pad_m2 |
| 7.53 | 85.58 | p_c0_r0_pad_m2 | settled edges | 72.59 | n_c0_pad_m2 | settled edges | 168.2 | 72.59 | n_c0_pad_m2 |
| 10.54 | 61.54 | p_c0_r0_pad_m2 | settled edges | 51.89 | n_c0_pad_m2 | settled edges | 124.5 | 51.89 | n_c0_pad_m2 |
| 14.76 | 44.18 | p_c0_r0_pad_m2 | settled edges | 37.08 | n_c0_pad_m2 | settled edges | 91.37 | 37.08 | n_c0_pad_m2 |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1709 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1092 | p_c0_r0_pad_m2 | bound | 4989 | n_c0_pad_m2 | bound | 858.7 | 858.7 | settling |
| 1.4 | 964.1 | p_c0_r0_pad_m2 | bound | 3056 | n_c0_pad_m2 | bound | 800.1 | 800.1 | settling |
| 1.96 | 822.6 | p_c3_r0_pad_m2 | bound | 1888 | n_c0_pad_m2 | bound | 735 | 735 | settling |
| 2.744 | 677.4 | p_c0_r0_pad_m2 | bound | 1187 | n_c3_pad_m2 | bound | 663.9 | 663.9 | settling |
| 3.842 | 545.2 | p_c3_r0_pad_m2 | direct runs | 763.1 | n_c0_pad_m2 | bound | 586.7 | 545.2 | p_c3_r0_pad_m2 |
| 5.378 | 416.5 | p_c3_r0_pad_m2 | direct runs | 502.5 | n_c0_pad_m2 | direct runs | 506.2 | 416.5 | p_c3_r0_pad_m2 |
| 7.53 | 314.3 | p_c0_r0_pad_m2 | direct runs | 337.9 | n_c0_pad_m2 | direct runs | 425.2 | 314.3 | p_c0_r0_pad_m2 |
| 10.54 | 233 | p_c3_r0_pad_m2 | settled edges | 231 | n_c0_pad_m2 | settled edges | 347.7 | 231 | n_c0_pad_m2 |
| 14.76 | 170.6 | p_c0_r0_pad_m2 | settled edges | 159.9 | n_c3_pad_m2 | settled edges | 277.2 | 159.9 | n_c3_pad_m2 |
| 20.66 | 123.9 | p_c3_r0_pad_m2 | settled edges | 111.7 | n_c3_pad_m2 | settled edges | 216 | 111.7 | n_c3_pad_m2 |
| 28.93 | 89.42 | p_c0_r0_pad_m2 | settled edges | 78.6 | n_c3_pad_m2 | settled edges | 165 | 78.6 | n_c3_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.4 pF | secant steps with direct runs: 22.86 pF passes at a use of 0.9974, 23.03 pF fails; rounded down by 2% |
| max_transition | 3.641 ns | the pad's 10% to 90% transition at max_capacitance |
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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2263 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 748.8 | p_c0_r0_pad_m2 | bound | 2.036e+04 | n_c0_pad_m2 | bound | 766.5 | 748.8 | p_c0_r0_pad_m2 |
| 1.4 | 721.7 | p_c0_r0_pad_m2 | bound | 1.217e+04 | n_c0_pad_m2 | bound | 726.5 | 721.7 | p_c0_r0_pad_m2 |
| 1.96 | 684.9 | p_c0_r0_pad_m2 | bound | 7220 | n_c0_pad_m2 | bound | 682.7 | 682.7 | settling |
| 2.744 | 636.5 | p_c0_r0_pad_m2 | bound | 4276 | n_c0_pad_m2 | bound | 635.2 | 635.2 | settling |
| 3.842 | 576 | p_c0_r0_pad_m2 | bound | 2539 | n_c0_pad_m2 | bound | 584.5 | 576 | p_c0_r0_pad_m2 |
| 5.378 | 505 | p_c0_r0_pad_m2 | bound | 1522 | n_c0_pad_m2 | bound | 531 | 505 | p_c0_r0_pad_m2 |
| 7.53 | 458.3 | p_c0_r0_pad_m2 | direct runs | 927.1 | n_c0_pad_m2 | bound | 474.8 | 458.3 | p_c0_r0_pad_m2 |
| 10.54 | 353.9 | p_c0_r0_pad_m2 | direct runs | 578 | n_c0_pad_m2 | bound | 416.3 | 353.9 | p_c0_r0_pad_m2 |
| 14.76 | 274.6 | p_c0_r0_pad_m2 | direct runs | 370.4 | n_c0_pad_m2 | bound | 356.7 | 274.6 | p_c0_r0_pad_m2 |
| 20.66 | 210.3 | p_c0_r0_pad_m2 | settled edges | 243.8 | n_c0_pad_m2 | direct runs | 297.8 | 210.3 | p_c0_r0_pad_m2 |
| 28.93 | 157.4 | p_c0_r0_pad_m2 | settled edges | 164 | n_c0_pad_m2 | settled edges | 242.4 | 157.4 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.51 pF | secant steps with direct runs: 21.95 pF passes at a use of 0.9971, 22.38 pF fails; rounded down by 2% |
| max_transition | 2.041 ns | the pad's 10% to 90% transition at max_capacitance |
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

