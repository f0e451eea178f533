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
| 1 | 560.9 | p_c0_r0_pad_m2 | direct runs | 554.8 | n_c0_pad_m2 | direct runs | 720.6 | 554.8 | n_c0_pad_m2 |
| 1.4 | 419.3 | p_c0_r0_pad_m2 | direct runs | 394.2 | n_c0_pad_m2 | settled edges | 600.6 | 394.2 | n_c0_pad_m2 |
| 1.96 | 309.6 | p_c0_r0_pad_m2 | settled edges | 280.7 | n_c0_pad_m2 | settled edges | 487.2 | 280.7 | n_c0_pad_m2 |
| 2.744 | 226.5 | p_c0_r0_pad_m2 | settled edges | 200.1 | n_c0_pad_m2 | settled edges | 385.4 | 200.1 | n_c0_pad_m2 |
| 3.842 | 164.6 | p_c0_r0_pad_m2 | settled edges | 142.8 | n_c0_pad_m2 | settled edges | 298.2 | 142.8 | n_c0_pad_m2 |
| 5.378 | 119 | p_c0_r0_pad_m2 | settled edges | 102 | n_c0_pad_m2 | settled edges | 226.4 | 102 | n_c0_pad_m2 |
| 7.53 | 85.76 | p_c0_r0_pad_m2 | settled edges | 72.81 | n_c0_pad_m2 | settled edges | 169.4 | 72.81 | n_c0_pad_m2 |
| 10.54 | 61.64 | p_c0_r0_pad_m2 | settled edges | 52 | n_c0_pad_m2 | settled edges | 125.2 | 52 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.14 | n_c0_pad_m2 | settled edges | 91.74 | 37.14 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.73 pF | secant steps with direct runs: 10.95 pF passes at a use of 0.9992, 11.17 pF fails; rounded down by 2% |
| max_transition | 6.892 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 1044 | p_c3_r0_pad_m2 | bound | 5193 | n_c0_pad_m2 | bound | 883.7 | 883.7 | settling |
| 1.4 | 928.7 | p_c0_r0_pad_m2 | bound | 3155 | n_c0_pad_m2 | bound | 821.6 | 821.6 | settling |
| 1.96 | 798.7 | p_c3_r0_pad_m2 | bound | 1936 | n_c3_pad_m2 | bound | 753.1 | 753.1 | settling |
| 2.744 | 662.7 | p_c3_r0_pad_m2 | bound | 1209 | n_c3_pad_m2 | bound | 678.7 | 662.7 | p_c3_r0_pad_m2 |
| 3.842 | 536.4 | p_c3_r0_pad_m2 | direct runs | 773.4 | n_c0_pad_m2 | bound | 598.6 | 536.4 | p_c3_r0_pad_m2 |
| 5.378 | 412.3 | p_c3_r0_pad_m2 | direct runs | 507.2 | n_c3_pad_m2 | direct runs | 514.8 | 412.3 | p_c3_r0_pad_m2 |
| 7.53 | 312.3 | p_c3_r0_pad_m2 | direct runs | 340 | n_c0_pad_m2 | direct runs | 431.3 | 312.3 | p_c3_r0_pad_m2 |
| 10.54 | 232.2 | p_c3_r0_pad_m2 | settled edges | 231.9 | n_c3_pad_m2 | settled edges | 351.8 | 231.9 | n_c3_pad_m2 |
| 14.76 | 170.3 | p_c3_r0_pad_m2 | settled edges | 160.4 | n_c0_pad_m2 | settled edges | 279.9 | 160.4 | n_c0_pad_m2 |
| 20.66 | 123.8 | p_c0_r0_pad_m2 | settled edges | 112 | n_c0_pad_m2 | settled edges | 217.6 | 112 | n_c0_pad_m2 |
| 28.93 | 89.38 | p_c3_r0_pad_m2 | settled edges | 78.7 | n_c3_pad_m2 | settled edges | 165.9 | 78.7 | n_c3_pad_m2 |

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
| 1 | 721.3 | p_c0_r0_pad_m2 | bound | 2.104e+04 | n_c0_pad_m2 | bound | 785.5 | 721.3 | p_c0_r0_pad_m2 |
| 1.4 | 696.5 | p_c0_r0_pad_m2 | bound | 1.25e+04 | n_c0_pad_m2 | bound | 743.6 | 696.5 | p_c0_r0_pad_m2 |
| 1.96 | 662.6 | p_c0_r0_pad_m2 | bound | 7388 | n_c0_pad_m2 | bound | 697.7 | 662.6 | p_c0_r0_pad_m2 |
| 2.744 | 617.9 | p_c0_r0_pad_m2 | bound | 4359 | n_c0_pad_m2 | bound | 648.3 | 617.9 | p_c0_r0_pad_m2 |
| 3.842 | 561.5 | p_c0_r0_pad_m2 | bound | 2581 | n_c0_pad_m2 | bound | 595.7 | 561.5 | p_c0_r0_pad_m2 |
| 5.378 | 494.4 | p_c0_r0_pad_m2 | bound | 1542 | n_c0_pad_m2 | bound | 540.1 | 494.4 | p_c0_r0_pad_m2 |
| 7.53 | 447.8 | p_c0_r0_pad_m2 | direct runs | 936.8 | n_c0_pad_m2 | bound | 482.2 | 447.8 | p_c0_r0_pad_m2 |
| 10.54 | 348.9 | p_c0_r0_pad_m2 | direct runs | 582.5 | n_c0_pad_m2 | bound | 421.9 | 348.9 | p_c0_r0_pad_m2 |
| 14.76 | 272.3 | p_c0_r0_pad_m2 | direct runs | 372.5 | n_c0_pad_m2 | bound | 360.8 | 272.3 | p_c0_r0_pad_m2 |
| 20.66 | 209.1 | p_c0_r0_pad_m2 | settled edges | 244.7 | n_c0_pad_m2 | direct runs | 300.7 | 209.1 | p_c0_r0_pad_m2 |
| 28.93 | 156.9 | p_c0_r0_pad_m2 | settled edges | 164.4 | n_c0_pad_m2 | settled edges | 244.3 | 156.9 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.36 pF | secant steps with direct runs: 21.79 pF passes at a use of 0.9970, 22.23 pF fails; rounded down by 2% |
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
| 1 | 565.3 | p_c0_r0_pad_m2 | direct runs | 551.1 | n_c0_pad_m2 | direct runs | 706.1 | 551.1 | n_c0_pad_m2 |
| 1.4 | 421.3 | p_c0_r0_pad_m2 | direct runs | 392.3 | n_c0_pad_m2 | settled edges | 590.5 | 392.3 | n_c0_pad_m2 |
| 1.96 | 310.5 | p_c0_r0_pad_m2 | settled edges | 279.8 | n_c0_pad_m2 | settled edges | 480.5 | 279.8 | n_c0_pad_m2 |
| 2.744 | 226.9 | p_c0_r0_pad_m2 | settled edges | 199.7 | n_c0_pad_m2 | settled edges | 381.2 | 199.7 | n_c0_pad_m2 |
| 3.842 | 164.7 | p_c0_r0_pad_m2 | settled edges | 142.6 | n_c0_pad_m2 | settled edges | 295.7 | 142.6 | n_c0_pad_m2 |
| 5.378 | 119.1 | p_c0_r0_pad_m2 | settled edges | 101.9 | n_c0_pad_m2 | settled edges | 225 | 101.9 | n_c0_pad_m2 |
| 7.53 | 85.79 | p_c0_r0_pad_m2 | settled edges | 72.76 | n_c0_pad_m2 | settled edges | 168.6 | 72.76 | n_c0_pad_m2 |
| 10.54 | 61.65 | p_c0_r0_pad_m2 | settled edges | 51.98 | n_c0_pad_m2 | settled edges | 124.8 | 51.98 | n_c0_pad_m2 |
| 14.76 | 44.23 | p_c0_r0_pad_m2 | settled edges | 37.13 | n_c0_pad_m2 | settled edges | 91.5 | 37.13 | n_c0_pad_m2 |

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
| 1 | 1099 | p_c3_r0_pad_m2 | bound | 5092 | n_c3_pad_m2 | bound | 862.6 | 862.6 | settling |
| 1.4 | 969.5 | p_c0_r0_pad_m2 | bound | 3099 | n_c3_pad_m2 | bound | 803 | 803 | settling |
| 1.96 | 826.6 | p_c0_r0_pad_m2 | bound | 1907 | n_c0_pad_m2 | bound | 737.4 | 737.4 | settling |
| 2.744 | 680.1 | p_c3_r0_pad_m2 | bound | 1195 | n_c3_pad_m2 | bound | 665.7 | 665.7 | settling |
| 3.842 | 546.7 | p_c3_r0_pad_m2 | direct runs | 766.6 | n_c0_pad_m2 | bound | 588.5 | 546.7 | p_c3_r0_pad_m2 |
| 5.378 | 417.5 | p_c3_r0_pad_m2 | direct runs | 504 | n_c3_pad_m2 | direct runs | 507.4 | 417.5 | p_c3_r0_pad_m2 |
| 7.53 | 314.9 | p_c0_r0_pad_m2 | direct runs | 338.5 | n_c3_pad_m2 | direct runs | 426.1 | 314.9 | p_c0_r0_pad_m2 |
| 10.54 | 233.3 | p_c3_r0_pad_m2 | settled edges | 231.3 | n_c3_pad_m2 | settled edges | 348.4 | 231.3 | n_c3_pad_m2 |
| 14.76 | 170.8 | p_c3_r0_pad_m2 | settled edges | 160.1 | n_c3_pad_m2 | settled edges | 277.6 | 160.1 | n_c3_pad_m2 |
| 20.66 | 124 | p_c0_r0_pad_m2 | settled edges | 111.8 | n_c0_pad_m2 | settled edges | 216.2 | 111.8 | n_c0_pad_m2 |
| 28.93 | 89.47 | p_c0_r0_pad_m2 | settled edges | 78.65 | n_c0_pad_m2 | settled edges | 165.1 | 78.65 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 22.42 pF | secant steps with direct runs: 22.88 pF passes at a use of 0.9974, 23.04 pF fails; rounded down by 2% |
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
| 1 | 751.1 | p_c0_r0_pad_m2 | bound | 2.084e+04 | n_c0_pad_m2 | bound | 769.1 | 751.1 | p_c0_r0_pad_m2 |
| 1.4 | 723.7 | p_c0_r0_pad_m2 | bound | 1.237e+04 | n_c0_pad_m2 | bound | 728.9 | 723.7 | p_c0_r0_pad_m2 |
| 1.96 | 686.7 | p_c0_r0_pad_m2 | bound | 7307 | n_c0_pad_m2 | bound | 684.5 | 684.5 | settling |
| 2.744 | 638.1 | p_c0_r0_pad_m2 | bound | 4312 | n_c0_pad_m2 | bound | 636.7 | 636.7 | settling |
| 3.842 | 577.4 | p_c0_r0_pad_m2 | bound | 2554 | n_c0_pad_m2 | bound | 585.8 | 577.4 | p_c0_r0_pad_m2 |
| 5.378 | 506 | p_c0_r0_pad_m2 | bound | 1528 | n_c0_pad_m2 | bound | 532.1 | 506 | p_c0_r0_pad_m2 |
| 7.53 | 459.1 | p_c0_r0_pad_m2 | direct runs | 929.5 | n_c0_pad_m2 | bound | 475.6 | 459.1 | p_c0_r0_pad_m2 |
| 10.54 | 354.1 | p_c0_r0_pad_m2 | direct runs | 579 | n_c0_pad_m2 | bound | 416.9 | 354.1 | p_c0_r0_pad_m2 |
| 14.76 | 274.9 | p_c0_r0_pad_m2 | direct runs | 370.8 | n_c0_pad_m2 | bound | 357.1 | 274.9 | p_c0_r0_pad_m2 |
| 20.66 | 210.4 | p_c0_r0_pad_m2 | settled edges | 243.9 | n_c0_pad_m2 | direct runs | 298.2 | 210.4 | p_c0_r0_pad_m2 |
| 28.93 | 157.5 | p_c0_r0_pad_m2 | settled edges | 164.1 | n_c0_pad_m2 | settled edges | 242.6 | 157.5 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.51 pF | secant steps with direct runs: 21.95 pF passes at a use of 0.9971, 22.39 pF fails; rounded down by 2% |
| max_transition | 2.04 ns | the pad's 10% to 90% transition at max_capacitance |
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
| 1 | 556.6 | p_c0_r0_pad_m2 | direct runs | 541.7 | n_c0_pad_m2 | direct runs | 699.8 | 541.7 | n_c0_pad_m2 |
| 1.4 | 416.4 | p_c0_r0_pad_m2 | direct runs | 387.5 | n_c0_pad_m2 | settled edges | 586 | 387.5 | n_c0_pad_m2 |
| 1.96 | 307.8 | p_c0_r0_pad_m2 | settled edges | 277.3 | n_c0_pad_m2 | settled edges | 477.5 | 277.3 | n_c0_pad_m2 |
| 2.744 | 225.4 | p_c0_r0_pad_m2 | settled edges | 198.4 | n_c0_pad_m2 | settled edges | 379.3 | 198.4 | n_c0_pad_m2 |
| 3.842 | 164 | p_c0_r0_pad_m2 | settled edges | 141.9 | n_c0_pad_m2 | settled edges | 294.5 | 141.9 | n_c0_pad_m2 |
| 5.378 | 118.7 | p_c0_r0_pad_m2 | settled edges | 101.5 | n_c0_pad_m2 | settled edges | 224.3 | 101.5 | n_c0_pad_m2 |
| 7.53 | 85.58 | p_c0_r0_pad_m2 | settled edges | 72.58 | n_c0_pad_m2 | settled edges | 168.2 | 72.58 | n_c0_pad_m2 |
| 10.54 | 61.54 | p_c0_r0_pad_m2 | settled edges | 51.89 | n_c0_pad_m2 | settled edges | 124.6 | 51.89 | n_c0_pad_m2 |
| 14.76 | 44.18 | p_c0_r0_pad_m2 | settled edges | 37.08 | n_c0_pad_m2 | settled edges | 91.39 | 37.08 | n_c0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.7 pF | secant steps with direct runs: 10.92 pF passes at a use of 0.9991, 11.14 pF fails; rounded down by 2% |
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

## sg13g2_IOPadInOut16mA

### Toggle rate against load

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1709 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1094 | p_c3_r0_pad_m2 | bound | 4985 | n_c0_pad_m2 | bound | 860.8 | 860.8 | settling |
| 1.4 | 965.7 | p_c0_r0_pad_m2 | bound | 3054 | n_c0_pad_m2 | bound | 801.6 | 801.6 | settling |
| 1.96 | 823.7 | p_c3_r0_pad_m2 | bound | 1887 | n_c0_pad_m2 | bound | 736.3 | 736.3 | settling |
| 2.744 | 678 | p_c3_r0_pad_m2 | bound | 1186 | n_c0_pad_m2 | bound | 664.7 | 664.7 | settling |
| 3.842 | 545.8 | p_c3_r0_pad_m2 | direct runs | 762.8 | n_c3_pad_m2 | bound | 587.7 | 545.8 | p_c3_r0_pad_m2 |
| 5.378 | 416.7 | p_c0_r0_pad_m2 | direct runs | 502.4 | n_c0_pad_m2 | direct runs | 506.8 | 416.7 | p_c0_r0_pad_m2 |
| 7.53 | 314.4 | p_c3_r0_pad_m2 | direct runs | 337.8 | n_c3_pad_m2 | direct runs | 425.6 | 314.4 | p_c3_r0_pad_m2 |
| 10.54 | 233 | p_c3_r0_pad_m2 | settled edges | 231 | n_c0_pad_m2 | settled edges | 348 | 231 | n_c0_pad_m2 |
| 14.76 | 170.6 | p_c0_r0_pad_m2 | settled edges | 159.9 | n_c0_pad_m2 | settled edges | 277.4 | 159.9 | n_c0_pad_m2 |
| 20.66 | 123.9 | p_c3_r0_pad_m2 | settled edges | 111.7 | n_c0_pad_m2 | settled edges | 216.1 | 111.7 | n_c0_pad_m2 |
| 28.93 | 89.42 | p_c3_r0_pad_m2 | settled edges | 78.6 | n_c0_pad_m2 | settled edges | 165.1 | 78.6 | n_c0_pad_m2 |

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
| 1 | 750.1 | p_c0_r0_pad_m2 | bound | 2.034e+04 | n_c0_pad_m2 | bound | 767.9 | 750.1 | p_c0_r0_pad_m2 |
| 1.4 | 722.8 | p_c0_r0_pad_m2 | bound | 1.216e+04 | n_c0_pad_m2 | bound | 727.7 | 722.8 | p_c0_r0_pad_m2 |
| 1.96 | 685.8 | p_c0_r0_pad_m2 | bound | 7217 | n_c0_pad_m2 | bound | 683.8 | 683.8 | settling |
| 2.744 | 637.3 | p_c0_r0_pad_m2 | bound | 4274 | n_c0_pad_m2 | bound | 636.1 | 636.1 | settling |
| 3.842 | 576.7 | p_c0_r0_pad_m2 | bound | 2538 | n_c0_pad_m2 | bound | 585.4 | 576.7 | p_c0_r0_pad_m2 |
| 5.378 | 505.5 | p_c0_r0_pad_m2 | bound | 1521 | n_c0_pad_m2 | bound | 531.6 | 505.5 | p_c0_r0_pad_m2 |
| 7.53 | 459.2 | p_c0_r0_pad_m2 | direct runs | 926.8 | n_c0_pad_m2 | bound | 475.4 | 459.2 | p_c0_r0_pad_m2 |
| 10.54 | 354.2 | p_c0_r0_pad_m2 | direct runs | 577.9 | n_c0_pad_m2 | bound | 416.7 | 354.2 | p_c0_r0_pad_m2 |
| 14.76 | 274.7 | p_c0_r0_pad_m2 | direct runs | 370.4 | n_c0_pad_m2 | bound | 357 | 274.7 | p_c0_r0_pad_m2 |
| 20.66 | 210.3 | p_c0_r0_pad_m2 | settled edges | 243.8 | n_c0_pad_m2 | direct runs | 298.1 | 210.3 | p_c0_r0_pad_m2 |
| 28.93 | 157.4 | p_c0_r0_pad_m2 | settled edges | 164 | n_c0_pad_m2 | settled edges | 242.5 | 157.4 | p_c0_r0_pad_m2 |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 21.51 pF | secant steps with direct runs: 21.95 pF passes at a use of 0.9971, 22.39 pF fails; rounded down by 2% |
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

