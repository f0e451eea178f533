icpadlimits method
==================

Design
------

A run takes a set of cells, each at a set of corners, through five stages. Each stage works on every
cell at every corner of the run at once, so that the process pool holds jobs of all of them. Most of
the work is an adaptive search a cell at a time, so the limits stage simulates as well as the
simulate stage.

========= ================================================ ==================================================
Stage     What it runs and reads                           Writes under ``build/``
========= ================================================ ==================================================
netlist   the kit's ``sg13g2_io.spi`` and diode models,    ``netlists/sg13g2_io_pads.sp`` and one wired
          ``segments.toml``, ``layers.toml``                netlist a corner
simulate  the pad capacitance of the three-state pads,     one run folder a job
          then the timing tables, pin capacitance, drive
          and the first toggle runs of every cell side by
          side, the longest first, then further toggle
          runs, a job of three loads at a time, until the
          rated rate fails
measure   the run folders of the present inputs            ``figures/CELL/CORNER.json``
limits    figures, segments, layers, specification, and    ``limits/CELL/CORNER.json``
          direct runs of its own: the ``max_capacitance``
          search of each cell side by side, then its
          timing tables above the kit's index and the
          direct runs of every table entry that needs
          them, side by side
write     figures and limits, and every library of the     ``lib/sg13g2_io_pads_CORNER.lib`` and ``reports/``
          build for the accuracy report
========= ================================================ ==================================================

A run folder holds the deck, the job's own file where it has one, the log and the raw file, and a
record of the inputs that made it: the deck, the ngspice set-up with the compiled device models
that it loads, and every file that the deck names in an ``.include`` or ``.lib`` line and those that
these include in turn, such as the kit's model cards below its corner libraries, each by the SHA-256
of its content. A quoted name may hold spaces. Decks name the build's netlists relative to the run
folder, and the record keeps each name as the deck writes it, so a build folder that is moved or
copied whole reruns nothing. The record also holds the size of the log and of each file that the
deck writes, after each raw file's headers and sizes have been checked. The record is written last,
once ngspice has finished without error. A folder is reused only where its record equals the inputs
of the job that would run there now and every output still has its recorded size. Any other folder
is emptied and run again, so a run that was killed, or whose log or raw file was cut short later,
runs again rather than failing on every rerun.

Each figures file and each limits file holds a record of what made it: the corner as it was, the
SHA-256 of the wire, pi-section, segment and specification tables, and the digest of the record of
every run folder that it read. A limits file also holds the digest of the figures file that it
started from. A stage that reads figures first builds the decks that the present inputs give and
refuses the file, in one line, unless every run it names is still a run of those inputs and no
other run has taken its place. A stage that reads limits refuses them likewise when their figures,
corner, tables or direct runs have changed. A run that leaves out the netlist stage first checks
that the build's netlists are those that the present kit and wire tables give. Figures and limits
are written under a temporary name and renamed, so an interrupted write leaves the earlier file.

A corner's library holds every cell of the run and every other cell whose figures and limits in
the build are current, and the run names these on standard error, as it names a cell it leaves out
because its files are not current. One flow at a time may use a build folder. The flow holds a
lock on ``flow.lock`` in it, which the system drops when the flow ends, and a second flow is
refused in one line that names the first. An interrupt stops the queued jobs, ends the workers
and their ngspice, and ends in one line. The write stage writes every library and report under a
temporary name and renames them only once all are written, and a run that will write a corner
first removes that corner's earlier outputs, once every check has passed.

A corner is read once from ``icpadlimits/data/corners.toml``, checked as ``specification.toml`` and
``default_run.toml`` are, and travels as one object to every stage. A file with a syntax error, a
missing or unknown key, or text where a number belongs is refused with one line that names the file
and the key, and so is a cell, corner or stage that a run names twice or that does not exist, before
anything runs.

ngspice runs one job a process, in batch mode, single threaded, in its own run folder, and the jobs
run side by side in a process pool of ``--jobs`` workers, one for each core that the process may use
unless the command line says otherwise. The simulate stage hands the pool its jobs by a rough weight
of simulated points, the longest first, so that no long table is left to hold the pool's tail. Each
run folder also keeps the CPU seconds of its ngspice in ``usage.json``, which ``tools/run_times.py``
sums by cell, corner and kind of run. Each finished job prints one line on standard error with its
count, kind, cell, corner and seconds, and an estimate of the time left in its batch. The transient
decks set ``gmin`` to 1e-11 S: at the default 1e-12 S the first time point of an InOut4mA table at
12.4 pF failed with "timestep too small", and the larger conductance leaks at most 33 pA a junction
at 3.3 V. A run with any ngspice error, no raw file or a short raw file fails its job, and no figure
is ever defaulted.

The package stands in five folders, each of which imports only from itself and the folders before
it: ``spice`` (the kit, corners, plain netlist, run folders, pool, raw reader and deck templates),
``wire`` (the wire method and the wired netlist), ``characterise`` (the stages), ``views`` (Liberty,
SPEF, reports and plots) and ``benches`` (signoff's benches). ``config.py`` reads and checks the
input files, the list of left-out models among them, and imports no folder. The stage driver
``flow.py`` and the command line ``cli.py`` stand above every folder. ``tests/test_layout.py`` reads
every import and fails on one against that order and on any circle.

Netlist
-------

We simulate the kit's ``sg13g2_io.spi``, whose clamps hold one device a finger. The kit's
``dantenna`` and ``dpantenna`` models stall ngspice 45 with "timestep too small" as soon as a gate
antenna diode is forward biased by a few millivolts, which every clamp's gate does on the falling
edge. The cause lies in how ngspice places the breakdown knee. It solves for the voltage at which the
breakdown branch carries ``ibv``, and with ``nbv`` of 48.9 and 112.1 the cards ``darea`` and
``dperim`` put that knee below zero. Their breakdown branch then starts 3 vt into reverse bias with a
step of about 35 pA at 27 C, and with ``tt`` a step of stored charge as well.

The netlist stage writes copies of the two subcircuits, renamed with the suffix ``_icpad``, and a
copy of the kit netlist that uses them. Every card loses ``tt``, so a forward-biased antenna diode
stores no charge, and these diodes are forward biased only by millivolts for a moment. The card
``darea``, whose step at zero bias is 35 pA, also loses ``bv``, ``ibv``, ``nbv`` and ``tcv``, and each
diode of that card gets a behavioural current source beside it that carries the card's soft
breakdown. The cards whose step stays below ngspice's default ``abstol`` of 1 pA keep their
breakdown, since each source costs run time. That is ``dperim``, whose step is about 1e-18 A, and
``dparea`` and ``dpperim``, whose knee lies above zero. In reverse bias the
source gives ngspice's breakdown branch, ``ibv exp((vr - bv(T)) / (nbv vt))``, times
``1 - exp(-vr / vt)``, so it starts from zero without a step. In forward bias it saturates at a tenth
of its zero-bias value with the same slope at zero, so the current rises with the voltage everywhere.
From 0.5 V to 3.6 V of reverse bias the copy stays within 0.2% of the kit's card at -40, 27 and
125 C, and sg13g2_IOPadOut30mA draws the same DC current from iovdd with the pad high as with the
kit's cards within 2% at tt and ss.

Two earlier cures fell short. Copies without ``nbv`` and ``tt`` lost the soft breakdown tail, which
carries most of a pad's DC leakage (0.0034 against 0.9075 nA for Out30mA at tt). Copies without
``tt`` alone, tried in the release run at commit 338d76c, kept the current step. A run of Out4mA at
ff at 3.25 pF stopped with "timestep too small", and signoff's operating points of InOut4mA,
InOut16mA, TriOut4mA and TriOut16mA failed at tt_1p5 and ss_1p35. ``tests/test_netlist.py`` shows
the stall on the unchanged model, the stall of copies that keep the card's breakdown, the sweep of
each copy against the kit's card, the pad's DC current, and that the CDL gives the same delays
within 3%.

The kit's ``rppd`` resistors have a body terminal, which the netlist names ``sub!`` inside each
subcircuit without a ``.global`` line, so each body floats on a node of its own. At tt_1p5 the first
operating point of sg13g2_IOPadInOut4mA's c2p table failed through gmin and source stepping, with
ngspice naming the secondary protection's ``sub!`` as singular. The substrate lies at iovss and vss,
which every deck holds at 0 V, so the netlist stage ties every ``sub!`` to node 0. On the first
points of InOut4mA's c2p and pad-to-p2c tables at tt this moved the delays by 0.18% at most, and
``tests/test_netlist.py`` shows the failure with floating bodies and the run with tied ones.

The wired netlist is the same circuit with each finger's drain and source joined to its net
through the pi-section chains of its measured straps, and each chain read by a zero-volt source.
The pi-section study (``reports/pi_sections.md``) found 2 pi sections within 5% of a finely
divided line at every driver and load ratio, so every chain has 2 sections. The chains take the
corner's own sheet resistance at the corner's temperature and the specification's area
capacitance.

Segments
--------

``tools/measure_segments.py`` measures the drivers of all nine pads from the kit's GDS with KLayout
and writes ``icpadlimits/data/segments.toml``. The TriOut and InOut pads of a strength draw their
clamps, straps and pad columns as the Out pad does, and each is measured from its own layout. A segment is a straight piece of
metal on one layer, or a row of contacts or vias, with its branch, width, length, position, count
and the two nodes that it joins.

========= ========================================================================
Branch    Meaning
========= ========================================================================
pull_up   reaches only PMOS devices and iovdd, carries current towards the pad
pull_down reaches only NMOS devices and iovss, carries current from the pad
output    carries current between the pad and both kinds of device
========= ========================================================================

``tests/test_segments.py`` traces every segment with KLayout's device and net extraction to the
device kind that its branch claims, holds each metal width to the area over the length of its
polygon and each cut count to the cuts in the GDS, and checks that every finger terminal reaches
its port.

Segments in series with no junction between them carry one current. The wired netlist therefore
gives each such run one chain of pi sections with its summed resistance and capacitance and one
zero-volt source that reads its current, which every segment of the run takes as its own. A chain
of separate milliohm pieces stalls ngspice with "timestep too small".

Driver layout
~~~~~~~~~~~~~

The driver of each output pad is the pair of clamps ``Xnclamp`` and ``Xpclamp``.

================================================================== ==================== ====================
Pad cells                                                          NMOS clamp           PMOS clamp
================================================================== ==================== ====================
sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut4mA, sg13g2_IOPadInOut4mA    sg13g2_Clamp_N2N2D   sg13g2_Clamp_P2N2D
sg13g2_IOPadOut16mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut16mA sg13g2_Clamp_N8N8D   sg13g2_Clamp_P8N8D
sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut30mA sg13g2_Clamp_N15N15D sg13g2_Clamp_P15N15D
================================================================== ==================== ====================

The three pads of one strength differ in the logic that drives the clamp gates, which is
GateLevelUpInv in the Out pad and GateDecode in the TriOut and InOut pads. They also differ in the
InOut pad's input stage. All of these lie above the clamps. We still measure each cell from its own
layout.

We flatten the pad cell and find each clamp's gates, which are GatPoly over Activ, PMOS where pSD
covers them. We find the source and drain diffusions between the gates. We name each diffusion's
net with KLayout's net extraction up to Metal3 and the pad cell's labels. The extraction starts from
the transistors' source and drain diffusions and joins them through contacts and metal only. We
leave poly out because the InOut pad's secondary protection is a poly resistor from the pad to the
input stage, drawn without the kit's resistor marker, through which the pad net would take the
input stage's label. Fingers are numbered from left to right in a row (g0, g1 and so on), and in the
PMOS clamp the row nearer the bond pad is r0. The kit netlist gives each finger a drain and a source
net. We stop unless the two diffusions beside each gate carry the same pair of nets and the GDS has
as many gates as the kit netlist has fingers.

Every diffusion has a Metal1 strap over a row of contacts. A supply strap (iovss or iovdd) rises
through a row of Via1 into a Metal2 strip of the same length and through a row of Via2 into the
Metal3 supply band, which we take as the port. A pad strap rises through Via1 into a Metal2 column.
The column runs towards the pad pin at the cell edge, where it meets the pin's Metal2 bar. Each
column passes over the PMOS rows first and the NMOS row last, so the NMOS current joins the PMOS
current at the top of the NMOS strap (node ``pad_merge_cK``).

Segments of a strap
~~~~~~~~~~~~~~~~~~~

Each strap is a chain in series from the finger's diffusion up to where its current turns lateral.
A supply strap is its contacts, its Metal1 strap, its Via1, its Metal2 strip and its Via2, in that
order. A pad strap is its contacts, its Metal1 strap and its Via1, and its chain goes on in the
column.

A row of cuts is one segment whose count is its number of cuts, and the cuts share the current
equally. We count the contacts over the strap's diffusion, and the Via1 and Via2 that lie wholly
inside the strap, because a cut that the strap's end crosses also serves the metal beyond it. A cut
segment's width and length are one cut's drawn size, and its centre is the centre of the row.

A metal strap between a row of cuts below and a row of cuts above carries its current upwards, and
along the strap it carries at most one cut's share between neighbouring cuts. We record it as a
piece one pitch long with the strap's width, and with a count of copies in parallel that share the
current equally. The pitch is the larger of the two rows' pitches. The count is the smaller of
their numbers of positions along the strap, so that one copy carries the share of a cut of the
sparser row. Two vias side by side across the strap take their current from the same place along
it, so they make one position. We stop unless the two rows run along the same span to within one
pitch, because the bound holds only where current that comes in from below finds a cut above within
a pitch.

A column collects several straps, so its current grows towards the pin and we keep it lateral. We
cut it at the ends of the straps that feed it, so that each piece carries one sum of finger
currents. A piece between two straps, or between the last strap and the pin, ends in ``_below``.
The pin bar is one output segment from ``pad_bar`` to the port ``pad``, with the pin's width across
the current and its height along it.

Shared diffusions
~~~~~~~~~~~~~~~~~

The kit netlist alternates pad and supply between neighbouring fingers, so each inner diffusion is
the drain or source of two fingers and carries both currents through one strap. We record such a
strap once, and its from node names both finger terminals joined by '+'.
``icpadlimits.wire.segments.terminals`` splits it. The wired netlist must join those terminals into one
node. Splitting the strap into two half-width copies would misstate its width and its current
density, and a strap per finger would double its metal.

Three-state and bidirectional pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the kit's GDS the TriOut and InOut pads draw the clamps, their straps, the pad columns, the ESD
diodes and the pin bar as the Out pad of the same strength does. They do so on every layer from
Activ to Metal3 below the top of the PMOS clamp. The one difference there is in the InOut pads,
where the last pad column (the one at the greatest x) goes on in Metal2 past the top of the PMOS
clamp to the input stage (LevelDown with its secondary protection). So the three pads of a strength
come out with the same segments, and we write them for each cell under its own name.

Simplifications
~~~~~~~~~~~~~~~

Each pad strap feeds its whole current into the column at the far end of the column's piece over
it, although its Via1 sit all along the piece, which errs high. The lateral bound of one share per
copy takes the current to enter evenly along the strap, as it does from a finger whose channel runs
along the whole diffusion. Via2 beyond a strip's ends also join it to the band and are left out,
which errs high. We stop at the supply bands and the pin bar, which are wide stacks of every metal,
and treat the Metal3 band as the port. The pin bar's upper metals in parallel with its Metal2 are
left out, which errs high. The ESD diodes also join the pad columns between the clamps, but they
carry no driver current and are left out. The InOut pads' input stage and its secondary protection
tap the pad net through the Metal2 line above the last column. They carry no driver current either,
and we leave out that line and all beyond it.

Currents
--------

A toggle run drives ``c2p`` with a square wave whose half period is 10 ns plus four times the
load's charge over the pad's rated current, long enough for every edge to settle. It runs one
period from the operating point with the pad low, which stands for a pad that settled in the half
period before. Its maximum step is the longer of 20 ps and 1/400 of half a period.
While choosing it we compared Out16mA at 2, 20 and 50 pF with 20 ps throughout: no segment's charge
or integral of the square of its current moved by more than 0.11%. The tests do not rerun this
comparison. For each edge and segment the measure stage computes the charge
Q, the integral S of the square of the current, the peak current and the settling time. While
edges do not overlap, a square wave of frequency f, which toggles at 2f, gives

.. math::

   I_{avg} = f\,|Q_{rise} + Q_{fall}|, \qquad
   I_{rms} = \sqrt{f\,(S_{rise} + S_{fall})}.

A segment's direction comes from topology, as in the lecture: where its path ends (the pad or a
supply) and its branch fix the sign of its forward current. Electromigration is judged on the net
average current, so the crowbar current that flows through both branches on every edge counts in
full. The charge that flows against a unidirectional segment's direction is reported as its
reverse share, and a share above 10% fails the run. Every run checks the map: a pull-up segment
must carry forward charge while the pad rises, a pull-down segment while it falls, and an output
segment must carry charge to the pad as it rises and back as it falls.

Limits
------

A unidirectional segment meets the DC limit of section 2.15 of the SG13G2 Process Specification,
Rev. 1.2, on its net average current, and a bidirectional segment meets the Joule bound of the
lecture's oxide model on its RMS current. Both take the wire at the hotter of 105 C and the corner's
temperature. The Joule bound takes the specification's maximum sheet resistance at every corner,
because metal resistance does not follow transistor speed and a die with fast transistors may carry
the most resistive metal. The simulated wires keep the corner's own resistance.

The DC limits hold for 11 years at 105 C (section 4 Attachment A: Measurement Conditions, A.v). A
cold corner brings its larger currents against a wire taken at 105 C. At a corner hotter than
105 C, ss and ss_1p35 at 125 C, a limit taken at 105 C is not on the safe side. Black's equation,
:math:`MTTF = A J^{-n} e^{E_a / kT}`, gives the current density of equal lifetime at the hotter
temperature,

.. math::

   J(T) = J_{105} \exp\left(\frac{E_a}{n k}\left(\frac{1}{T} - \frac{1}{T_{105}}\right)\right),

and ``wires.black_factor`` computes the factor. Its activation energy and current exponent belong
in a ``[derating]`` table of ``layers.toml`` with a published source. The specification gives
neither, and we found no published figures for SG13G2's metals, so the table is absent. At ss and
ss_1p35 the unidirectional segments therefore carry no limit: their currents are reported with
"not rated", the library carries no ``current_type : average`` table, ``max_capacitance`` and the
playback bench follow the Joule bound and settling alone, and the limit report and the library's
header say so. ``signoff/pending`` lists the average-current limits of both corners as unmet. The
Joule bound keeps its form at 125 C, with the sheet resistance at the wire's temperature.

We take the DC current limit in mA from section 2.15 of the SG13G2 Process Specification, Rev. 1.2.
The document gives a fixed current up to a width and a current per width above it. We read its
width as the effective width on both sides, so the two forms meet at that width and the limit never
falls as a wire widens. The fixed form starts at the layer's minimum drawn width. A narrower wire
has no limit in the document, so it raises. A cut layer's limit is the document's current per cut,
whatever width is passed, because the document gives it per cut and not per width.

The Joule bound is the RMS current in mA that heats the wire by the allowed rise. We take its model
from Lecture 2: Wires and Wire Models, slide Wire Heating. Heat per length
:math:`i^2 R_{sq} / W` flows down through oxide of thickness :math:`t_{ox}` and conductivity
:math:`k_{ox}` under the wire's width :math:`W`. This is a thermal resistance per length of
:math:`t_{ox} / (k_{ox} W)`. So

.. math::

   \Delta T = \frac{i^2 R_{sq}\,t_{ox}}{k_{ox} W^2}, \qquad
   i_{max} = W \sqrt{\frac{\Delta T_{max}\,k_{ox}}{R_{sq}\,t_{ox}}}.

In units, K W/(m K) / (ohm m) is A^2/m^2, and times W in m it gives A. W is the effective width.
t_ox is the whole column down to the silicon, with the shallow trench over field. R_sq is the
specification's maximum at the wire temperature, because metal resistance does not follow
transistor speed. Cuts only ever carry one direction of current here, so a cut layer raises.

The toggle-rate-against-load table gives, at each load of the toggle-rate index, three rates: the
highest toggle rate at which every unidirectional segment meets its electromigration limit on its
average current, the highest at which every bidirectional segment meets its Joule bound on its RMS
current, and the settling rate, at which the pad just comes within 10% of its rail within half a
period. The least of the three is the load's lowest rate, with what binds it. The first two are the
library's two ``em_max_toggle_rate`` tables, and settling stays out of them. The index is geometric
with a ratio of 1.4, so that the linear interpolation of a Liberty reader overestimates a limit that
falls as 1/C by at most 3%. The toggle runs go up the index a job of three loads at a time, and stop
at the first load at which the rated toggle rate fails, or at the load ceiling.

A table entry starts from the settled edges of the toggle run: the rate at which their per-edge
charge or integral of the square, scaled to that rate, meets the limit. A settled edge carries the
whole swing, so this rate holds only where the pad comes within 1% of its rail within half a period
at it. Where the pad does not, but still settles to 10% of its rail, the entry comes from direct
square-wave runs at that load, three periods long and measured over the last, at four times the
toggle run's maximum step. Secant steps on the
use of the limit against the rate, from the settled-edge rate and never above the settling rate,
close on a use between 0.99 and 1 in at most eight runs, and the rate of that run is the entry.
Where the pad no longer settles to 10% of its rail at the settled-edge rate, or where the use stays
below 0.99 at the settling rate, the entry is the settled-edge rate and stands as a bound. Each
edge that is cut short carries less charge than a settled one, so a bound lies below the limit.
Above the settling rate the driver does not follow the input, and its current falls as the rate
rises. In the run of ``tools/pattern_study.py`` on the tt build, Out16mA at 1 pF, whose settling
rate is 627 toggles per us, used at most 0.52 of its electromigration limit at 650, 900, 1204 and
2400 toggles per us (``reports/pattern_study.md``), so no rate there reaches the limit. The limit report names the source of every entry.

The per-edge figures assume a square wave. An edge's charge grows concavely with the time before the
next edge, so the square wave should carry the highest average current of all data patterns with
the same average toggle rate. ``tools/pattern_study.py`` checks this with direct runs at Out4mA's
``max_capacitance`` and rated toggle rate, against a pattern whose levels alternate between 0.5 and
1.5 times the square wave's half period. ``reports/pattern_study.md`` gives the result of its run on
the tt build of this release: the square wave used 0.977 of the electromigration limit and 0.871 of
the Joule bound, the unequal pattern 0.732 and 0.766. The square wave is therefore the design point
of the tables and of ``max_capacitance``. The unequal pattern's short half period leaves the pad at
2.368 V, short of 90% of the rail, so its edges are cut short at this load, and the report says so.

``max_capacitance`` is the largest load at which a direct run at the rated toggle rate meets every
limit and the pad settles to 10% of its rails within half a period. A direct run's use is the
largest of each segment's use of its limit and each edge's settle time over half a period, so it
passes where its use is at most 1. Use rises nearly linearly with load but is far from
proportional to it, so a use close to 1 does not bound the load: Out4mA at ff used 0.98 of its
limit at 10.54 pF and 1.16 at 14.76 pF, so the limit lay near 11.0 pF, 4.4% above the passing load.
The search therefore closes on the load. Secant steps between the last passing and first failing
index loads aim at the load where the use reaches 1 and run just below it, and once the secant
puts the limit within 2% of the passing load, the next run goes 2% above that load. The search
ends when a failing run lies within 2% above a passing one, as the bisection that it replaces did,
and the passing load is rounded down by 2%. An end of the bracket that is kept twice in a row has
its distance from a use of 1 halved, so that a bent use cannot hold one end for good, and a
failing end where the pad does not settle at all gives the bracket's geometric midpoint instead.
A search with a straight use closes in two runs inside the bracket, where the bisection took five
or six (``tests/test_limits.py``, ``reports/runtime.md``). We do not
hold it to the crossing of the tables: each table is interpolated linearly over a 1.4 step, so its
crossing lies above the direct runs' limit, and a ``max_capacitance`` taken from it would make the
run 5% above it pass. The library agrees with itself all the same. The write stage checks that every
table, read as a reader reads it, gives at least the rated toggle rate at the written
``max_capacitance``, and fails otherwise. A direct run at ``max_capacitance`` and the rated toggle
rate gives ``reports/segments_max_capacitance_CORNER.csv``, and the limits stage fails if any segment
there uses more than its limit. ``max_transition`` of the pad is its larger 10% to 90% transition at
``max_capacitance``, from a toggle run on the wired netlist. The playback bench holds it within 5% of
the written transition tables at that load and the toggle run's input slew, a separate simulation
on the plain netlist.

The table's settled-edge figures count the whole swing of every edge, so the table of lowest rates
can fail the rated toggle rate at a load where a direct run still passes. The search therefore
starts from the direct runs at the index loads from that table's first failing load upwards, and the
written tables run to the first index load at or above ``max_capacitance``.

Timing
------

``spice/decks/arc.sp`` runs one c2p-to-pad table in one ngspice process, one transient a point, each
with a rising and a falling input edge. Each edge that drives ``c2p`` or ``c2p_en`` is the driver
waveform of its edge and corner, stretched in time so that its 10% to 90% time is the table's slew.
Delay runs from the input's 50% of vdd to the pad's 50% of iovdd, and transition from the
pad's 10% to its 90%, interpolated between time points. Each cell's index is its own kit index,
so that the kit median compares like with like, and its loads continue above the kit's last point
by a ratio of 1.5 up to the first point at or above ``max_capacitance``. A run's maximum step is the
longer of 100 ps and 1/400 of the run, and inside it the edges set their own steps. While choosing
it we compared one Out16mA table at 100 ps with 20 ps throughout (0.7% at most) and one Out4mA table
of 1 to 50 pF at 1/400 of the run with 100 ps throughout (0.05% at most). The tests do not rerun
these comparisons.

Driver waveforms
~~~~~~~~~~~~~~~~

A core signal reaches ``c2p`` from a stdcell through a wire, and its edge approaches the rail more
slowly than a straight ramp of the same slew. The level shifter behind ``c2p`` of the plain output
pads flips near the top of the swing (0.84 of vdd at ss), so a table made with a ramp misses that
tail. ``tools/driver_waveforms.py`` runs sg13g2_buf_4 through 1 mm of minimum-width Metal2, as 2 pi
sections, into ``c2p`` of sg13g2_IOPadOut16mA at each corner and edge, and samples ``c2p`` at 21
shares of its swing against time. About 20 points serve, because a 56-point waveform once stalled
ngspice with a time step too small while 21 points agreed within 0.5 ps.
``icpadlimits/data/driver_waveforms.toml`` holds the result and ``reports/driver_waveforms.md``
compares each edge with a ramp. The arc, enable and disable decks drive ``c2p`` and ``c2p_en`` with
these edges, and the untimed bench takes them from the same decks. The Liberty writes them as two
``normalized_driver_waveform`` groups, ``core_rise`` and ``core_fall``, and names them on ``c2p`` and
``c2p_en`` with ``driver_waveform_rise`` and ``driver_waveform_fall``, so that a reader that
simulates an input edge takes ours. signoff's arcs check is such a reader, as ``signoff help models``
states, and we do not test signoff's own checks. OpenSTA reads the groups without a warning
(``tests/test_liberty.py``). The pad edge of the pad-to-p2c arc comes from the board and
stays a ramp. The toggle and direct runs take the same waveforms at the 10% to 90% time of the
specification's 0.1 ns input ramp, with each edge's 50% point where the ramp put it. On the first
toggle run of Out16mA at ss (1 to 1.96 pF), run once with each input and not kept, this moved no segment's per-edge charge or integral of the
square by more than 0.02%, and the pad's settle times by 1.2%. The pin-capacitance runs keep their
ramp, because charge over swing does not depend on the shape of the edge.

Three-state arcs
----------------

A pad that is no longer driven does not move into a capacitive load, so the three-state arcs of the
TriOut and InOut pads have definitions of their own.

=================== =================================================================================
Arc                 Definition
=================== =================================================================================
three_state_enable  The pad is held at the rail opposite to the one it will be driven to, through
                    100 Ohm, which lets go 0.5 ns before ``c2p_en`` starts to rise. Each edge is a
                    transient of its own from its own operating point. Delay runs from
                    ``c2p_en``'s 50% to the pad's 50%, and transition from the pad's 10% to its 90%.
three_state_disable A source holds the pad 10% of iovdd from the rail it is driven to, so the driver
                    carries a steady current. Delay runs from ``c2p_en``'s 50% to that current
                    falling to 10% of its value before the edge, and transition is the current's
                    fall from 90% to 10% of it.
pad to p2c          ``c2p_en`` is low and a straight ramp drives the pad from 0 to iovdd and back.
                    Delay runs from the pad's 50% of iovdd to p2c's 50% of vdd, and transition from
                    p2c's 10% to its 90% of vdd.
=================== =================================================================================

We chose the driver's current for the disable arc, rather than the pad moving 10% of iovdd against
a pull resistor, because a pad that is no longer driven drifts at the pull resistor's time
constant, so that delay and its transition would describe the resistor and the load rather than
the cell, and the transition would pollute the slews that a timer propagates from the pad. Held by
a source, the pad does not move, so neither the load nor the pad's own junctions carry current, and
the table is flat in load as the kit's are. The kit's disable tables follow a definition that its
library does not state, and their transition tables repeat their delays, so the kit median leaves
disable arcs out.

The input stage of an InOut pad runs from vdd, so its threshold lies well below half of iovdd. A
slow pad edge crosses that threshold before its own 50%, and the rising pad-to-p2c delay becomes
negative at the slowest slews of the index. Liberty allows a negative delay, and we write it as
measured.

The rising pad-to-p2c delay also bends across the slew index, so a reader that interpolates
linearly between the kit's slews misses it by more than the 2 ps bound. The pad-to-p2c index
therefore holds the kit's loads and slews, so that the kit median compares the same entries, and
four slews of ours, 0.36, 0.9, 1.5 and 1.8 ns. ``tools/p2c_slew_study.py`` runs InOut4mA's arc
every 0.02 ns of slew at every load of the index and the middle of every load interval, at every
corner, and compares each run with the table built from the runs at the index points. In its run
the worst error was 3.357 times the bound on the kit's index and 0.726 times on ours
(``reports/p2c_slew_study.md``).

A three-state or bidirectional pad pin carries its capacitance with the driver off (``c2p_en`` low),
as charge over swing of a ramp on the pad. The written loads follow the load rule of the
specification (section Loads), so the timing runs load the pad with the index less the pin's
capacitance. signoff's arcs check loads the pad with the index value itself, so on these pads it
compares our tables at a load that is larger by the pin's capacitance, 0.11 to 0.24 pF in the tt
library of this release.

The write stage also reports the DC current of each pad held 0.4 V from the rail that it is driven
to, and held at the other rail, beside the current in the cell's name (``reports/drive_tt.md``). At
the other rail the Out pads of the tt build drove 4.002, 16.01 and 30.02 mA low and 3.996, 15.98 and
29.97 mA high, within 0.2% of the currents of their names, and 0.4 V from their own rail less than
half of that.
The figures gate nothing. ``tests/test_pins.py`` holds them to a DC sweep of the pad voltage at tt
and ss within 0.5%.

Pad capacitance with the driver off
-----------------------------------

We measure the pad pin capacitance of the three-state and bidirectional pads with the driver off.
We ramp the pad from 0 to iovdd and back through a voltage source, with ``c2p_en`` low so that both
clamps are off. We divide the charge that the source delivers over each edge by the swing. These
are the figures written as the pad pin's ``rise_capacitance`` and ``fall_capacitance``, and their
mean is written as its ``capacitance``.

signoff does not simulate a three-state pad pin's capacitance, so a second simulation checks it.
It takes the small-signal capacitance of the pad at a fixed list of DC bias points across 0 to
iovdd, from one AC point at a frequency low enough to be capacitive. It integrates that capacitance
over the swing by the trapezoid rule and divides by the swing. For a charge that depends on the pad
voltage alone, both simulations give the same figure.

We hold ``c2p`` low. Where the cell has ``p2c``, it drives 0.02 pF, about a core input and its
wire. With ``c2p_en`` low the gate decoder holds both clamp gates off whatever ``c2p`` is, and
``c2p`` high moves the figures by less than 0.01%.

The LevelDown input inverter of a bidirectional cell switches near 0.6 V at tt, and its Miller
charge shows in C(V) as a peak about 20 mV wide. We therefore place the bias points 6.4 mV apart at
3.3 V (513 points), so that the trapezoid rule resolves the peak. Coarser lists sample it by
chance. At 1 MHz the pad's series resistances play no part, and 100 kHz or 10 MHz give the same
figure within 0.01%.

Reports
-------

The write stage writes, for each corner, ``reports/limits_CORNER.md`` with the terms that its tables use and each cell's
toggle rate against load, its pad limits and the source of every layer input it used, and
``reports/segments_max_capacitance_CORNER.csv`` with the average, RMS and peak current and the reverse
share of every segment in the direct run at ``max_capacitance`` and the rated toggle rate, against
its limit. The release run commits both for every corner, and CI compares the cells of its sample
with them. ``icpadlimits.views.plots`` draws, from the limits of a build, each corner's lowest
toggle rate against load for every cell on log axes with ``max_capacitance`` marked
(``reports/toggle_rate_CORNER.svg``), and sg13g2_IOPadInOut16mA at all eight corners
(``reports/toggle_rate_corners.svg``). ``build/reports/segments_CORNER.csv`` holds each segment's
settled-edge figures scaled to the lowest
settled-edge rate of every load of the table. It runs to megabytes and is built only.

Liberty
-------

One library a corner carries, on each pad pin, ``max_capacitance``, ``max_transition`` and one
``electromigration`` group related to ``c2p`` with two ``em_max_toggle_rate`` tables on an
``em_lut_template`` of ``total_output_net_capacitance``: ``current_type : average`` from the
electromigration limits of the unidirectional segments, and ``current_type : rms`` from the Joule
bound of the bidirectional ones. OpenSTA reads the two tables in one group with no warning, Yosys
reads them, and the liberty-parser package returns both with their current types
(``tests/test_liberty.py``). The values are toggles per library time unit, per ns. The Liberty
Reference Manual states no unit for them (chapter 3, electromigration group, values attribute). We take the
reciprocal of the time unit, the one frequency unit that it states, which also fits its examples of
values near one on a load index in pF. No copy of the manual is on this machine, so this reading
stands in ``signoff/pending``. The pad pin of an output pad carries
``capacitance : 0``, so that the load a reader sums is the external load on which the tables were
made. ``c2p`` carries its charge-over-swing capacitance. Each pad pin has its c2p-to-pad ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` tables, and ``c2p`` carries as ``max_transition`` the last slew of the tables.
Leakage and internal power are not written yet and stand in ``signoff/pending``.

Corners, CI's sample and the release run
----------------------------------------

The release set is every pad at every corner, 72 cell-corners. ``make release`` runs
``tools/release.py``, which builds it into ``build-release/`` from the configuration
``signoff/icpads_release.toml``, draws the plots, copies every library and report into ``lib/`` and
``reports/``, runs the timed-path bench at every corner and adds its figures to
``reports/accuracy.md``, runs ``signoff run signoff/icpads_release.toml`` with every bench and planted
fault, and writes ``reports/release.md`` with its commit, its times, signoff's verdict line and its
open items. It refuses to start from a work tree that differs from its commit.

CI cannot build the release set in its time, so it builds a fixed sample of it with ``make sample``
and signs off each of its configurations whole. signoff judges every cell of a configuration at
every corner of it, so each configuration holds only cells that it judges at all of its corners.

================================== ================================================== ==========================
Configuration                      Cells                                              Corners
================================== ================================================== ==========================
``signoff/icpads.toml``            sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut16mA,        tt
                                   sg13g2_IOPadInOut30mA
``signoff/icpads_corners.toml``    sg13g2_IOPadInOut4mA                               the seven others
================================== ================================================== ==========================

The sample that the corners issue first set, all nine pads at tt, TriOut4mA and InOut30mA at ss and
ff, and InOut16mA at the five other corners, took 67 minutes of CI on two cores
(``reports/runtime.md``), over the 45 minutes that CI may take there. The nine pads at tt alone
took 30 minutes of it after the tests. So the sample keeps one pad of each kind at tt, and at the
seven other corners the weakest bidirectional pad, which holds every arc and bench of the library.
Settling binds hardest on it at ss, and electromigration binds it at ff. The cell-corners that the
sample leaves out are built and signed off by the release run.

The three configurations come from ``tools/signoff_configs.py``, and a test holds the committed files
to it. Every committed library and report, the accuracy report and the plots come from the release
run that ``reports/release.md`` names. The release run also writes, from the figures of its own
build, the files that CI's sample build writes: the Liberty, the limit, drive and design-point
reports of each sample corner with the sample's cells, and the sample's accuracy report. It commits
them under ``lib/sample/`` and ``reports/sample/``. Each sample configuration names the files of its
corners in ``[[rebuilt]]`` entries, so signoff's rebuilt check compares each whole file that CI has
just built with the release's copy, Liberty figures within 1%. A copy that the release did not write
fails that check. The per-load segment table ``reports/segments_CORNER.csv`` is bulk and is not
committed.

Checks
------

``signoff run`` on each configuration is the sign-off. It reads the Liberty in OpenSTA and Yosys and
simulates each cell's logic, its delay and transition tables at grid points and between them, and
its ``c2p`` capacitance again. What it does not judge, our own checks judge, each as a signoff bench
with a binding ``[[spec]]`` row or as a test.

======================== ============================================== ================================================ =====================
Check                    Run by                                         What it holds                                    Bound
======================== ============================================== ================================================ =====================
kit median               bench ``kit_median``                           every entry of our delay and transition tables   median 25%
                         (``icpadlimits.benches.reference``)            against the kit's sg13g2_io tables of the same
                                                                        corner at the kit's index points; fails where
                                                                        a corner's kit table is missing, and prints no
                                                                        figure at sf and fs, which the row leaves out
untimed arcs             benches ``untimed_*``                          the disable and pad-to-p2c arcs, and on the      5% or 2 ps
                         (``icpadlimits.benches.untimed``)              three-state pads the c2p and enable arcs at the
                                                                        index less the pin capacitance, between grid
                                                                        points and at one grid point; the pad-to-p2c
                                                                        arc also at the middle of every slew interval
pad capacitance          benches ``pad_capacitance_*``                  the driver-off pad capacitance against a         5%
                         (``icpadlimits.benches.pad_capacitance``)      small-signal second simulation
playback                 benches ``playback_*``                         each toggle-rate table and the settling rate     5%
                         (``icpadlimits.benches.playback``)             at the midpoint of every interval of the index;
                                                                        where an end is a bound, the run goes at the
                                                                        lesser of the table's and the settling rate and
                                                                        only a use above 1 counts
``max_capacitance``      benches ``playback_*``                         the rated toggle rate passes at                  both
                                                                        ``max_capacitance`` and fails 5% above it
``max_transition``       benches ``playback_*``                         the written figure against the transition        5%
                                                                        tables at ``max_capacitance``
pin capacitance          ``tests/test_capacitance.py``                  charge over swing of ``c2p`` and of an InOut     10%
                                                                        pad's ``c2p_en`` against a constant-current
                                                                        drive
three-state logic        ``tests/test_three_state.py``                  a disabled pad follows a 100 kOhm pull to each   10% of the rail
                                                                        rail in 300 ns, where signoff's pull is sized
                                                                        for a standard cell
toggle-rate tables       ``tests/test_toggle_tables.py``,               each table against a figure worked out at one    10%, and exact
                         ``tests/test_limits.py``                       load; each table at least the rated rate at
                                                                        ``max_capacitance``
timed paths              bench ``timed_paths``                          OpenSTA's arrival over a stdcell, a wire in      10% on the worst
                         (``icpadlimits.benches.paths``)                SPEF, the pad and a board load, or a board edge  path of each kind
                                                                        through the pad and a wire into a stdcell,
                                                                        against ngspice on the same path
SDF                      bench ``timed_paths``                          the pad's IOPATH in the SDF that OpenSTA writes  0.5%
                                                                        against our table at the path's slew and load;
                                                                        OpenSTA reads SPEF and SDF back                  no error or warning
mapping                  bench ``mapping``                              Yosys maps a pad ring of each written library's  no error or warning
                         (``icpadlimits.benches.mapping``),             own cells with the kit's standard cells of the
                         ``tests/test_mapping.py``                      nearest corner, OpenSTA links and times it; the
                                                                        test does so on each committed library
run folders              ``tests/test_flow.py``                         a reused, interrupted or changed build folder    equal to a clean
                                                                        gives the library of a clean build, and an       build
                                                                        unchanged one runs no ngspice
planted faults           ``[[fault]]`` entries                          four patches in ``tests/faults/``, each of       each fails its test
                                                                        which must fail a named test or spec row
======================== ============================================== ================================================ =====================

The items that signoff misses on the three-state pads, where it loads the pad with the index value
itself and pulls a disabled pad with a conductance sized for a standard cell, stand in
``signoff/pending`` with reasons that start with 'tool:', and the ``untimed_*`` benches and
``tests/test_three_state.py`` stand in for them.

Direct runs of the untimed arcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff does not simulate ``three_state_disable`` or pad to ``p2c``, so we run these arcs directly.
On a three-state pad signoff simulates the ``c2p`` and enable arcs with the index value as the
external load. The index there is the external load plus the pad pin's written capacitance, the
total that OpenSTA sums. On those pads we therefore run these arcs too, at the index less the pin's
capacitance.

We choose a fixed list of points between the grid points of each table. They lie in the first and
the last interval of each index, and one lies in the middle. We add one grid point. The pad-to-p2c
delay bends across the whole slew index, so on that arc we also run the middle of every slew
interval, in the first and the last load interval, and print their worst as a figure of its own,
which the ``untimed_p2c_slews_*`` rows bound. A point that both lists hold runs once. At each point
we run ngspice once and compare the result with the written table, which we read from the Liberty
and interpolate bilinearly as a reader does. A point passes within 5% or 2 ps, whichever is larger.
The figures print as "name = number" lines for signoff's bench.

The kit median
~~~~~~~~~~~~~~

The kit median holds our delay and slew tables against the kit's sg13g2_io tables of the same
corner. We compare each entry of our ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` tables with the kit's entry at the same input slew and load. We do so at every
point of the kit's index that our index holds. The figure is the median of \|ours / kit - 1\| over
all of them. At sf and fs the kit ships no I/O table, so the bench prints a line that says so and no
figure, and the ``kit_median`` row of a configuration names only its corners with kit tables, with
that reason. A corner that the corner table gives a kit table whose file is missing fails, and so
does a corner name that the table does not hold.

Timed paths
~~~~~~~~~~~

A user times paths, not table points, so the ``timed_paths`` bench times whole paths through the
pads in OpenSTA and runs the same paths in ngspice. The cases lie in ``tests/cases/timed_paths.toml``.
Each configuration times them through every pad of its own library that has the kind's pins.

====== ================================================================ ==========================================
Kind   Path                                                             Loads and edges
====== ================================================================ ==========================================
out    an input port, ``sg13g2_buf_4``, 0.5 mm of Metal2 and 2 mm of    5 pF and 0.9 times the pad's
       Metal3 at 0.2 um, ``c2p``, the pad, an output port               ``max_capacitance``, both edges
enable the same into ``c2p_en``, with ``c2p`` held at the level that    as out, the pad held at the other rail
       the pad goes to                                                  until just before the edge
in     a board edge of 0.12 ns on the pad of a bidirectional pad,       10 fF on the stdcell's output, both
       ``p2c``, 1 mm of Metal2 at 0.2 um, ``sg13g2_buf_1``, an output   edges
       port
====== ================================================================ ==========================================

The wires are written as SPEF (IEEE 1481) by ``icpadlimits.views.spef``. A wire's resistance is the sheet
resistance of ``layers.toml`` at the corner's res column and temperature, times its length over its
effective width. Its capacitance is the area capacitance of the process specification to the plate
below, plus the fringe capacitance of both edges. The specification gives no fringe figure, so we
take the Yuan and Trick model of the wire lecture (slides Fringe Capacitance and Edge Capacitance),
with the permittivity that the specification's area capacitance implies over the same gap. With the
lecture's own permittivity the model gives 0.053 and 0.037 fF/um an edge at T/H of 1 and 0.3,
where the lecture quotes 0.05 and 0.035. Each wire is written as 2 pi sections, the count of the
pi-section study, and vias between the wires are left out.

OpenSTA reads our Liberty of the corner, the kit's stdcell Liberty of the same corner and the SPEF.
It uses its default delay calculator, which takes each net's Elmore delay as a single pole, and
reports the arrival and slew at the path's end for each edge. In ngspice the path runs on the
kit's stdcell netlist, our plain pad netlist and the same load, with each wire as 64 pi sections.
The input ramp is straight. OpenSTA takes ``set_input_transition`` in the slew thresholds of the
first library it reads, which is ours with 10% and 90%, and converts it to the stdcell library's
20% and 80% (0.1 ns becomes 0.075 ns there), so the ramp's 10% to 90% time is the input port's
slew on every kind of path. ``tests/test_paths.py`` shows OpenSTA's conversion on a buffer. Each edge at the path's end has its own
copy of the path in the deck. The arrival is the time from the input's 50% to the end's 50%. The
error is OpenSTA's arrival over ngspice's, less 1, and the figure of each kind is the largest error
in size over every path of the kind and both edges. We print slews at the end beside it. OpenSTA
gives an output port's slew in the thresholds of the first library it read, so we take the slew of
the pin that drives the port.

The pad edge of the in path is the first point of the pad-to-p2c index. On slower edges a rising
``p2c`` crosses 50% of vdd before the pad crosses 50% of iovdd, and the arrival of the path nears
zero, where a relative error means nothing. The bench refuses an arrival at or below zero.

OpenSTA writes SDF for the first out path and reads it back. The pad's ``c2p`` IOPATH must equal our
table looked up at the ``c2p`` slews that OpenSTA reports and at the external load plus the pin's
capacitance, within 0.5%. Where that slew lies outside the table the SDF check cannot run, and the
bench prints no SDF figure, so its row fails. Any warning or error from OpenSTA on any path fails
the row ``opensta_reads_spef_sdf``.

The kit ships no stdcell Liberty at sf and fs, so the bench times nothing there, and the rows name
the six other corners with that reason. Timed paths there wait for our own Liberty of the stdcell
clock drivers at those corners.

A test runs the bench on a SPEF whose resistances are ten times larger and sees the out figure pass
the bound (74% on Out4mA at tt), so the wire reaches the figure. Another compares OpenSTA's wire
delay with the Elmore delay of the SPEF's pi sections at one wire, and the 64-section line with the
lecture's 5 mm Metal3 example. The planted fault ``spef_resistance_unit`` states kilohm as the
resistance unit and must fail the row ``timed_path_out``.

Models left out
~~~~~~~~~~~~~~~

A cell whose model misses an accuracy gate at a corner is left out of that corner's library until
it passes. ``icpadlimits/data/left_out.toml`` names each with its gate, its measured error and the
run that measured it. The write stage leaves the cell out and says so in the library's header, the
cell's own benches print no figure there, and the configuration's rows of the cell name its other
corners. Each stands on ``signoff/pending`` as ``icpadlimits:model:CELL/CORNER``.

The plain output pads missed the out path at ss while the tables were made with straight ramps.
Their ``c2p`` drives the high-voltage NMOS of the level shifter directly, with no core-voltage gate
before it, and at a core supply of 1.08 V that device switches only near the top of its input's
swing. Through a long wire the driver reaches that part of the swing on an RC tail that a straight
ramp of the same slew does not have, and the rising arrival in ngspice exceeded OpenSTA's by about
0.7 ns. Out16mA and Out30mA missed by 13.70% and 13.55% and were left out at ss. With the driver
waveforms the same path of Out16mA at ss comes within 3.48% at 5 pF and 4.11% at 2 pF in the release
run at commit 5bc3dd3 (``reports/accuracy.md``), so no model is left out now.

