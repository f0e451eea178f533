# Limits at ss_1p35

Written by icpadlimits.flow from the toggle runs of this build at corner ss_1p35 (ss, vdd 1.35 V, iovdd 3 V, 125 C). Current limits take the wire at 125 C. The document rates its DC current limits at 105 C, and no published activation energy and current exponent derate them to 125 C, so the average-current limits are not rated at this corner: the average table is not written, and max_capacitance follows the Joule bound and settling alone.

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
| 1 | not rated | n/a | n/a | 1637 | n_c0_pad_m2 | bound | 328.2 | 328.2 | settling |
| 1.4 | not rated | n/a | n/a | 1172 | n_c0_pad_m2 | bound | 273.1 | 273.1 | settling |
| 1.96 | not rated | n/a | n/a | 838.2 | n_c0_pad_m2 | bound | 221.1 | 221.1 | settling |
| 2.744 | not rated | n/a | n/a | 599.6 | n_c0_pad_m2 | bound | 174.6 | 174.6 | settling |
| 3.842 | not rated | n/a | n/a | 428.7 | n_c0_pad_m2 | bound | 134.9 | 134.9 | settling |
| 5.378 | not rated | n/a | n/a | 306.5 | n_c0_pad_m2 | bound | 102.3 | 102.3 | settling |
| 7.53 | not rated | n/a | n/a | 219.1 | n_c0_pad_m2 | bound | 76.49 | 76.49 | settling |
| 10.54 | not rated | n/a | n/a | 156.6 | n_c0_pad_m2 | bound | 56.5 | 56.5 | settling |
| 14.76 | not rated | n/a | n/a | 111.9 | n_c0_pad_m2 | bound | 41.37 | 41.37 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 12.16 pF | secant steps with direct runs: 12.41 pF passes at a use of 0.9912, 12.66 pF fails; rounded down by 2% |
| max_transition | 17.34 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.579 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | not rated | n/a | n/a | 1.417e+04 | n_c0_pad_m2 | bound | 424 | 424 | settling |
| 1.4 | not rated | n/a | n/a | 8770 | n_c3_pad_m2 | bound | 393.8 | 393.8 | settling |
| 1.96 | not rated | n/a | n/a | 5479 | n_c3_pad_m2 | bound | 360 | 360 | settling |
| 2.744 | not rated | n/a | n/a | 3480 | n_c3_pad_m2 | bound | 322.8 | 322.8 | settling |
| 3.842 | not rated | n/a | n/a | 2258 | n_c3_pad_m2 | bound | 283 | 283 | settling |
| 5.378 | not rated | n/a | n/a | 1496 | n_c0_pad_m2 | bound | 241.9 | 241.9 | settling |
| 7.53 | not rated | n/a | n/a | 1011 | n_c0_pad_m2 | bound | 201.3 | 201.3 | settling |
| 10.54 | not rated | n/a | n/a | 692.9 | n_c0_pad_m2 | bound | 163.1 | 163.1 | settling |
| 14.76 | not rated | n/a | n/a | 480.6 | n_c0_pad_m2 | bound | 129 | 129 | settling |
| 20.66 | not rated | n/a | n/a | 336.2 | n_c0_pad_m2 | bound | 99.73 | 99.73 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.25 pF | secant steps with direct runs: 20.66 pF passes at a use of 0.9882, 21.07 pF fails; rounded down by 2% |
| max_transition | 7.313 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.522 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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
| 1 | not rated | n/a | n/a | 5.626e+04 | n_c0_pad_m2 | bound | 387.1 | 387.1 | settling |
| 1.4 | not rated | n/a | n/a | 3.367e+04 | n_c0_pad_m2 | bound | 366.9 | 366.9 | settling |
| 1.96 | not rated | n/a | n/a | 2.004e+04 | n_c0_pad_m2 | bound | 344.4 | 344.4 | settling |
| 2.744 | not rated | n/a | n/a | 1.192e+04 | n_c0_pad_m2 | bound | 319.8 | 319.8 | settling |
| 3.842 | not rated | n/a | n/a | 7135 | n_c0_pad_m2 | bound | 293.1 | 293.1 | settling |
| 5.378 | not rated | n/a | n/a | 4321 | n_c0_pad_m2 | bound | 264.7 | 264.7 | settling |
| 7.53 | not rated | n/a | n/a | 2665 | n_c0_pad_m2 | bound | 234.7 | 234.7 | settling |
| 10.54 | not rated | n/a | n/a | 1683 | n_c0_pad_m2 | bound | 203.6 | 203.6 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.54 pF | secant steps with direct runs: 10.75 pF passes at a use of 0.9876, 10.9 pF fails; rounded down by 2% |
| max_transition | 2.578 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.346 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1155 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 1629 | n_c0_pad_m2 | bound | 322.8 | 322.8 | settling |
| 1.4 | not rated | n/a | n/a | 1167 | n_c0_pad_m2 | bound | 269.4 | 269.4 | settling |
| 1.96 | not rated | n/a | n/a | 836.2 | n_c0_pad_m2 | bound | 218.7 | 218.7 | settling |
| 2.744 | not rated | n/a | n/a | 598.6 | n_c0_pad_m2 | bound | 173.1 | 173.1 | settling |
| 3.842 | not rated | n/a | n/a | 428.2 | n_c0_pad_m2 | bound | 134 | 134 | settling |
| 5.378 | not rated | n/a | n/a | 306.3 | n_c0_pad_m2 | bound | 101.8 | 101.8 | settling |
| 7.53 | not rated | n/a | n/a | 219 | n_c0_pad_m2 | bound | 76.19 | 76.19 | settling |
| 10.54 | not rated | n/a | n/a | 156.6 | n_c0_pad_m2 | bound | 56.34 | 56.34 | settling |
| 14.76 | not rated | n/a | n/a | 111.9 | n_c0_pad_m2 | bound | 41.28 | 41.28 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 12.16 pF | secant steps with direct runs: 12.41 pF passes at a use of 0.9932, 12.66 pF fails; rounded down by 2% |
| max_transition | 17.34 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.579 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1684 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 1.395e+04 | n_c3_pad_m2 | bound | 415.1 | 415.1 | settling |
| 1.4 | not rated | n/a | n/a | 8648 | n_c0_pad_m2 | bound | 386.1 | 386.1 | settling |
| 1.96 | not rated | n/a | n/a | 5415 | n_c0_pad_m2 | bound | 353.5 | 353.5 | settling |
| 2.744 | not rated | n/a | n/a | 3449 | n_c0_pad_m2 | bound | 317.7 | 317.7 | settling |
| 3.842 | not rated | n/a | n/a | 2243 | n_c3_pad_m2 | bound | 279 | 279 | settling |
| 5.378 | not rated | n/a | n/a | 1489 | n_c3_pad_m2 | bound | 239 | 239 | settling |
| 7.53 | not rated | n/a | n/a | 1007 | n_c0_pad_m2 | bound | 199.3 | 199.3 | settling |
| 10.54 | not rated | n/a | n/a | 691.4 | n_c0_pad_m2 | bound | 161.8 | 161.8 | settling |
| 14.76 | not rated | n/a | n/a | 480 | n_c3_pad_m2 | bound | 128.1 | 128.1 | settling |
| 20.66 | not rated | n/a | n/a | 336 | n_c0_pad_m2 | bound | 99.23 | 99.23 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.25 pF | secant steps with direct runs: 20.66 pF passes at a use of 0.9927, 21.07 pF fails; rounded down by 2% |
| max_transition | 7.313 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.523 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2301 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 5.576e+04 | n_c0_pad_m2 | bound | 379.9 | 379.9 | settling |
| 1.4 | not rated | n/a | n/a | 3.335e+04 | n_c0_pad_m2 | bound | 360.3 | 360.3 | settling |
| 1.96 | not rated | n/a | n/a | 1.985e+04 | n_c0_pad_m2 | bound | 338.5 | 338.5 | settling |
| 2.744 | not rated | n/a | n/a | 1.181e+04 | n_c0_pad_m2 | bound | 314.7 | 314.7 | settling |
| 3.842 | not rated | n/a | n/a | 7075 | n_c0_pad_m2 | bound | 288.9 | 288.9 | settling |
| 5.378 | not rated | n/a | n/a | 4290 | n_c0_pad_m2 | bound | 261.2 | 261.2 | settling |
| 7.53 | not rated | n/a | n/a | 2649 | n_c0_pad_m2 | bound | 231.9 | 231.9 | settling |
| 10.54 | not rated | n/a | n/a | 1675 | n_c0_pad_m2 | bound | 201.6 | 201.6 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.33 pF | secant steps with direct runs: 10.54 pF passes at a use of 0.9885, 10.75 pF fails; rounded down by 2% |
| max_transition | 2.523 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.342 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1333 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 1602 | n_c0_pad_m2 | bound | 320 | 320 | settling |
| 1.4 | not rated | n/a | n/a | 1153 | n_c0_pad_m2 | bound | 267.4 | 267.4 | settling |
| 1.96 | not rated | n/a | n/a | 829 | n_c0_pad_m2 | bound | 217.4 | 217.4 | settling |
| 2.744 | not rated | n/a | n/a | 594.8 | n_c0_pad_m2 | bound | 172.3 | 172.3 | settling |
| 3.842 | not rated | n/a | n/a | 426.3 | n_c0_pad_m2 | bound | 133.5 | 133.5 | settling |
| 5.378 | not rated | n/a | n/a | 305.3 | n_c0_pad_m2 | bound | 101.5 | 101.5 | settling |
| 7.53 | not rated | n/a | n/a | 218.5 | n_c0_pad_m2 | bound | 76.03 | 76.03 | settling |
| 10.54 | not rated | n/a | n/a | 156.3 | n_c0_pad_m2 | bound | 56.25 | 56.25 | settling |
| 14.76 | not rated | n/a | n/a | 111.8 | n_c0_pad_m2 | bound | 41.24 | 41.24 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 50 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 12.16 pF | secant steps with direct runs: 12.41 pF passes at a use of 0.9943, 12.66 pF fails; rounded down by 2% |
| max_transition | 17.37 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.579 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.1862 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 1.364e+04 | n_c3_pad_m2 | bound | 413.8 | 413.8 | settling |
| 1.4 | not rated | n/a | n/a | 8510 | n_c3_pad_m2 | bound | 385 | 385 | settling |
| 1.96 | not rated | n/a | n/a | 5355 | n_c3_pad_m2 | bound | 352.7 | 352.7 | settling |
| 2.744 | not rated | n/a | n/a | 3422 | n_c0_pad_m2 | bound | 317 | 317 | settling |
| 3.842 | not rated | n/a | n/a | 2231 | n_c0_pad_m2 | bound | 278.5 | 278.5 | settling |
| 5.378 | not rated | n/a | n/a | 1484 | n_c3_pad_m2 | bound | 238.6 | 238.6 | settling |
| 7.53 | not rated | n/a | n/a | 1005 | n_c0_pad_m2 | bound | 199 | 199 | settling |
| 10.54 | not rated | n/a | n/a | 690.2 | n_c0_pad_m2 | bound | 161.6 | 161.6 | settling |
| 14.76 | not rated | n/a | n/a | 479.4 | n_c0_pad_m2 | bound | 128 | 128 | settling |
| 20.66 | not rated | n/a | n/a | 335.7 | n_c0_pad_m2 | bound | 99.16 | 99.16 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 100 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 20.25 pF | secant steps with direct runs: 20.66 pF passes at a use of 0.9933, 21.07 pF fails; rounded down by 2% |
| max_transition | 7.319 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.523 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

Loads are the external load. The written Liberty adds the pad pin's capacitance (0.2479 pF) to every load index and to max_capacitance. The average and RMS limits are the library's two em_max_toggle_rate tables, and the Terms above define each column.

| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source | Settling limit (toggles per us) | Lowest (toggles per us) | Binding |
|---|---|---|---|---|---|---|---|---|---|
| 1 | not rated | n/a | n/a | 5.443e+04 | n_c0_pad_m2 | bound | 379.1 | 379.1 | settling |
| 1.4 | not rated | n/a | n/a | 3.277e+04 | n_c0_pad_m2 | bound | 359.6 | 359.6 | settling |
| 1.96 | not rated | n/a | n/a | 1.959e+04 | n_c0_pad_m2 | bound | 338 | 338 | settling |
| 2.744 | not rated | n/a | n/a | 1.171e+04 | n_c0_pad_m2 | bound | 314.2 | 314.2 | settling |
| 3.842 | not rated | n/a | n/a | 7030 | n_c0_pad_m2 | bound | 288.5 | 288.5 | settling |
| 5.378 | not rated | n/a | n/a | 4270 | n_c0_pad_m2 | bound | 260.9 | 260.9 | settling |
| 7.53 | not rated | n/a | n/a | 2641 | n_c0_pad_m2 | bound | 231.7 | 231.7 | settling |
| 10.54 | not rated | n/a | n/a | 1671 | n_c0_pad_m2 | bound | 201.4 | 201.4 | settling |

### Pad limits

| Figure | Value | Basis |
|---|---|---|
| rated toggle rate | 200 toggles per us | icpadlimits specification, section Rated toggle rates |
| max_capacitance | 10.33 pF | secant steps with direct runs: 10.54 pF passes at a use of 0.9889, 10.75 pF fails; rounded down by 2% |
| max_transition | 2.525 ns | the pad's 10% to 90% transition at max_capacitance |
| highest use at the design point | 0.342 | the direct run at max_capacitance and the rated toggle rate, segments_max_capacitance_CORNER.csv |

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

