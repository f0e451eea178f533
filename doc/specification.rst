icpadlimits specification
=========================

Design
------

icpadlimits characterises the output, three-state and bidirectional pads of the IHP SG13G2 I/O
library (sg13g2_io) with ngspice on the kit's transistor netlist and device models. This netlist is
the pads' schematic, with the kit's pre-layout device estimates and no layout parasitics, so the
drawn pads' delays and transitions differ from the tables, most at light loads, and their pad pins
carry more capacitance than written. For each corner it writes a Liberty library and a short report.
This document gives the figures that the method takes as requirements. The code reads them from
``icpadlimits/data/specification.toml``, and ``tests/test_specification.py`` holds the two in step.

Ports
-----

Every output pad has the ports below. The three-state pads add the enable ``c2p_en``, and the
bidirectional pads add ``c2p_en`` and the core-side input ``p2c``. The libraries characterise both,
as ``doc/method.rst`` gives.

======== ========= ============================================================
Port     Direction Meaning
======== ========= ============================================================
c2p      input     core signal, swings from vss to vdd
pad      output    bond pad, swings from iovss to iovdd, ``pad = c2p``
vdd      supply    core supply
vss      supply    core ground
iovdd    supply    pad supply (signoff's corner parameter ``vddio``)
iovss    supply    pad ground
======== ========= ============================================================

Rated toggle rates
------------------

A toggle is one output transition, so a square wave of frequency f toggles at 2f. Each pad must
drive its rated toggle rate into every load up to its ``max_capacitance``. We rate the pads for
the clocks that boards commonly run at their strength.

===================================================== ======================================
Cell                                                  Rated toggle rate (toggles per us)
===================================================== ======================================
sg13g2_IOPadOut4mA, TriOut4mA, InOut4mA               50
sg13g2_IOPadOut16mA, TriOut16mA, InOut16mA            100
sg13g2_IOPadOut30mA, TriOut30mA, InOut30mA            200
===================================================== ======================================

Loads
-----

The load ceiling is 50 pF. Where no limit binds below it, ``max_capacitance`` is the ceiling,
written with that reason. The toggle-rate index starts at 1 pF and grows by a ratio of 1.4 from
point to point. ``max_capacitance`` is found to 2% by secant steps with direct runs, closing where
a failing run lies within 2% above a passing one, and then rounded down by 2%, so that a run at it
lies inside every limit and a run 5% above it lies outside one.

Every written load index and ``max_capacitance`` is the total output net capacitance that a
Liberty reader sums: the external load plus the ``capacitance`` written on the pad pin. An output
pad's pin carries ``capacitance : 0``, because its own capacitance is inside its tables, so its
indexes are the external load.

Edges and settling
------------------

Toggle runs drive ``c2p`` with the driver waveform of each edge, whose 10% to 90% time is that of a
0 to 100% ramp of 0.1 ns (0.08 ns), and whose 50% point lies where that ramp's would. A pad has settled when it has come within 10% of
its rail. At its rated toggle rate it must settle within half a period on both edges.

Toggle-rate tables
------------------

Each pad pin carries two toggle-rate tables in toggles per ns, one on average current and one on RMS
current. At the written ``max_capacitance`` each of them, interpolated linearly, gives at least the
pad's rated toggle rate. An entry is taken from settled edges where the pad comes within 1% of its
rail within half a period at that rate. Elsewhere direct runs close on it to within 1% below the
limit, in at most 8 runs.

Joule heating
-------------

A bidirectional wire may rise by at most 5 K above its surroundings from Joule heating. We take
the rise at which the wire lecture's oxide model is usually applied to on-chip signal lines, and
we hold it at every corner.

Current limits
--------------

Unidirectional segments meet the DC current limits of the SG13G2 Process Specification, Rev. 1.2,
section 2.15 (11 years at 105 C), on their net average current. The wire is taken at the hotter of
105 C and the corner's temperature. The process specification gives no peak current limit, so
peak current is reported and not limited.

At a corner hotter than 105 C the DC limits are derated to the corner's temperature with Black's
equation, whose activation energy and current exponent must come from a published source. Where
none is given, the average-current limits of that corner are unmet: the library carries no
``current_type : average`` table there, and its ``max_capacitance`` follows the Joule bound and
settling alone.

Corners
-------

Every pad is characterised at the eight corners of ``icpadlimits/data/corners.toml``. The kit
median of 25% holds at the six corners for which the kit ships sg13g2_io tables: tt, ss, ff,
tt_1p5, ss_1p35 and ff_1p65.

========= ======= ========= =========== ============
Corner    Devices vdd (V)   iovdd (V)   Temperature
========= ======= ========= =========== ============
tt        tt      1.20      3.3         25 C
ss        ss      1.08      3.0         125 C
ff        ff      1.32      3.6         -40 C
sf        sf      1.20      3.3         25 C
fs        fs      1.20      3.3         25 C
tt_1p5    tt      1.50      3.3         25 C
ss_1p35   ss      1.35      3.0         125 C
ff_1p65   ff      1.65      3.6         -40 C
========= ======= ========= =========== ============

Timed paths
-----------

Whole paths through the pads, timed in OpenSTA with our Liberty, the kit's stdcell Liberty of the
corner and our SPEF, lie within 10% of ngspice's arrival on the same path, at every corner for
which the kit ships stdcell Liberty (tt, ss, ff, tt_1p5, ss_1p35 and ff_1p65). The bound holds on
the worst path of each kind, out, enable and in, over both edges. The pad's ``c2p`` IOPATH in the
SDF that OpenSTA writes equals our table at the path's slew and load within 0.5%. OpenSTA reads
every Liberty, SPEF and SDF that we write with no warning, and Yosys maps a pad ring of every
library that we write.

A board load on a timed path is at most 0.9 times the pad's ``max_capacitance``, where OpenSTA
still lies inside our tables and flags no violation.

On-chip wires
-------------

We write on-chip wires given by layer, width and length. Their resistance is the sheet resistance
of the SG13G2 Process Specification, Rev. 1.2, section 2.13, at the corner's res column and
temperature. Their capacitance is the area capacitance of section 2.17 to the plate below, and the
fringe capacitance of both edges by the Yuan and Trick model of Lecture 2: Wires and Wire Models,
slides Fringe Capacitance and Edge Capacitance, with the permittivity that the area capacitance
implies over the same gap. The specification gives no fringe figure of its own.
