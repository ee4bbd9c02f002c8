# utmost-fin

utmost-fin replaces a non-rectangular FinFET gate with one rectangular device, a length Le and a
real-valued fin count NFINe, and carries it up to cell leakage and delay in Liberty. The usual
practice models such a gate with two lengths, Lon for timing and Loff for leakage. We test whether
one device can stand in for the gate in both the on and the off state, on the ASAP7 kit: the RVT,
LVT and SLVT flavours, each at the TT, FF and SS corners, nine libraries in all.

The method follows "Fast and simple modeling of non-rectangular transistors" (Wuu, Pikus and
Marek-Sadowska, Proc. SPIE 7122), sections 3.1 and 3.2, with the fin as the unit of width:

1. **Device tables.** ngspice sweeps a rectangular device over L and two fin counts, for Ion and
   Ioff. At each L a line I = alpha(L) N + beta(L) is fitted through the fin counts.
2. **Current estimate.** A contour lists the slice lengths of each fin. Each slice counts alpha(L)/k
   (k slices in its fin), and the edge offset adds half of beta at the first and at the last slice.
3. **Equivalent device.** A bounded least-squares solve in log current finds the (Le, NFINe) whose
   table currents meet both estimates. The EGL lengths Lon and Loff solve each current alone at
   the printed fin count.
4. **Cells.** The kit's cell netlist, with its parasitics, is copied with the device replaced by
   the equivalent device, by one device per slice (the sliced reference) and by the two EGL
   devices. Each variant is measured with the same decks: leakage in every state the cell can
   hold, every delay arc on a 5 x 5 grid of input transition and load, and pin capacitance. The
   arcs come from the cell's function: an input edge is an arc wherever, with the other inputs
   held, the function says the output moves, and each table takes the slowest of those side
   states. The variants that go into Liberty also get setup and hold (recovery and removal for a
   set or reset pin) on a 3 x 3 grid of pin and clock transitions, and minimum pulse widths, each
   found with 0.72 fF on the output by bisection to 1 ps against a 10% pushout of the output's
   delay.
5. **Liberty.** The drawn cell and each distorted variant that passes the cell gate go into one
   library per corner. Signoff simulates the sliced netlist of a distorted cell, so it judges what
   a user of the Liberty would see.

All numbers come from our own ngspice runs (ngspice 45 through libngspice, BSIM-CMG as OSDI). The
kit's Liberty is read only for its header and as the reference our undistorted cells are compared
with.

The libraries hold timing, constraints and pin capacitance for every cell, but many hold no
leakage groups. Our drawn cells' leakage reads below the kit's own tables, because the kit's model
cards were written for BSIM-CMG 107 and the installed OSDI is 111, which gives less current below
threshold. A cell whose median over its states misses by more than 25% loses its leakage groups,
in its drawn cell and every variant, and stands in `signoff/pending`; `make run` prints the cells
it left out. At TT every cell of every flavour misses (26 to 33%), and so does every LVT and SLVT
cell at FF (34 to 37%). The RVT cells keep theirs at FF and SS, and at SS the LVT and SLVT cells
lie on either side of the limit (see Leakage against the kit and The nine libraries).

## What the machine must hold

| what | where | default |
|---|---|---|
| the ASAP7 kit (`models/ngspice/7nm_TT.pm`, `models/osdi/bsimcmg.osdi`, `netlist/asap7sc7p5t_28_R.sp`) | `$PDK_ROOT/asap7` | `/opt/pdk` |
| the flow's platform (the kit's Liberty and LEF) | `$FLOW_HOME/platforms/asap7` | `/opt/orfs/flow` |
| the ngspice shared library, 45 or later, with OSDI | `UTMOST_FIN_LIBNGSPICE`, a file or a name the dynamic loader finds | `libngspice.so.0` |
| OpenSTA, Yosys and signoff | on `PATH` as `sta`, `yosys` and `signoff` | |

`make run` and `make test` install the Python packages into `.venv`; nothing else is installed by
them. A command stops with an error naming the file when one of these is missing. A bare contour
name in `--distort MN7=bulge_end.json` is looked up in `tests/cases/` of the current folder when no
such file is there, so run the commands from the repository's top folder or give a path.

## Commands

    make run     # sets up, then the main job on the defaults
    make test    # sets up, then every test and check; .ci/run calls exactly this

`make run` creates `.venv` with numpy, scipy, pandas, matplotlib, pytest and liberty-parser, and
runs:

| command | call | writes |
|---|---|---|
| `utmost-fin tables --corner TT --type nmos --l-span 0.8:1.4 --nfin 2,4` (and `--type pmos`) | `build_tables()` | `build/tables/TT/rvt/nmos_on.csv`, `nmos_off.csv` (`l_nm, alpha_a, beta_a, residual_a`), `nmos.json` (run id, command, kit file hashes), `nmos.png` (alpha and beta against L) |
| `utmost-fin equiv tests/cases/neck_right.json` | `equivalent(contour)` | Le, NFINe, Iest on and off, Lon, Loff and the EGL errors as text, and `build/equiv/TT/rvt/neck_right.json` (run, flavour, corner) with the device gate and the Ids-Vgs sweep comparison |
| `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json` | `characterise(cell, distortions)` | `build/netlists/TT/rvt/` (drawn, equivalent, sliced, egl_on and egl_off netlists), `build/cells/TT/rvt/<cell>__<tag>.json` and `.md` (measurements, gates, largest shift beside each tolerance), `build/lib/TT/rvt/utmost_fin_SEQ_RVT_TT.lib` |

Two more commands serve the release library and CI:

| command | writes |
|---|---|
| `utmost-fin cell CELL ... --carry liberty/utmost_fin_SEQ_RVT_TT.lib` | as `cell`, and puts the committed library's cells that were not built here into the library |
| `utmost-fin cell CELL --distort all=neck:7 --netlists-only` | the variants' netlists, with no simulation |
| `utmost-fin cell CELL --distort ... --no-egl` | as `cell`, with the EGL variants' netlists written but not measured |
| `utmost-fin spot CELL --against LIB [--distort ...]` | `build/spot/TT/rvt/<name>.json`: the cell's sample points measured again, and for a distorted variant the cell gate at those points |
| `utmost-fin leakcheck --library LIB` | `build/leakcheck/TT/rvt/<library>.json` and `.md`: the second leakage simulation of every cell of the library and each variant's sliced netlist |

Every command takes `--jobs N` (default: the cores) and `--out DIR` (default `build`). Each worker
has its own run folder, `build/runs/w<N>/`, and one libngspice, which loads the OSDI library once.
ngspice keeps models with the circuit, so the corner's model file is read again with each circuit
we send; within a circuit, points are changed with `alter`. Results come back in submission
order. `bench/engine_speed.py` prints the engine's speed (it gates nothing).

The corner (TT, FF or SS), the flavour (rvt, lvt or slvt, or the kit's cell suffix R, L or SL) and
the cell, whose suffix must be the flavour's, are checked against the kit before anything is
written, and `--jobs` must be a positive count. Every file a command reads is opened and parsed
before its first job: a contour (whose flavour must be `--flavour`'s, for `equiv` as for `cell`),
the libraries of `--carry`, `--against` and `--library` (parsed whole, and named for the corner and
flavour), the committed cell reports that a carried cell or a spot run needs, the cell records
under `--out` and the table records. `--out` and the folders a command writes under it must take
a file. A failure is one `utmost-fin:` line that names the file and field, with exit 1.

Everything a command writes under `--out` is filed by corner and flavour (`build/cells/FF/lvt/`,
`build/netlists/TT/rvt/`, `build/lib/SS/slvt/`), so runs of every corner and flavour can share one
folder. Each record read back must be of the corner and flavour of its folder, and each result in
it of the variant kind it is filed under: a cell record, a cached record (whose cell, kind, corner
and flavour must be those of its key), and the record beside a table's CSVs (its corner, flavour,
type and model), which must be there. A mismatch is an error that names the file and the field,
before the first job. The key of a cached record holds what its kind measures: the drawn and
equivalent variants, which go into Liberty, get constraints, pulse widths and pin capacitance
besides leakage and the delay grid, the others do not, and a cached record that lacks any of its
kind's measurements is measured again.

The Liberty writer takes only finite numbers from a record, and the written text of every library
is parsed and checked before it replaces the file: every number must be finite, and only a setup,
hold, recovery or removal table may go below zero. A carried library is checked the same way before
the first job. An error names the cell, the group and the index (`cell DFFHQNx1_ASAP7_75t_R, pin
QN, timing CLK rising_edge, cell_rise delay_template_5x5: values[1][2] is -2, below zero`). Every
file the project writes goes through one writer (`files.write_bytes`), which writes a temporary
file of a name no other file has in the target's folder, renames it over the target and removes
it when the write fails, so no file of the user's is overwritten and a failed write leaves the
earlier file.

The long commands (`cell`, `spot`, `leakcheck`) print their progress to stderr. The first line
comes when the jobs start and gives their count by kind (leakage states, delay edges, constraint
tables and points, pulse tables, capacitance runs, held states). After that a line comes at most
once every 5% of the expected run time, with the time so far and an estimate of the time left, and
the last line comes at 100%. The estimate takes each kind's mean seconds per job so far, multiplies
it by that kind's jobs still to run, and divides the sum by the number of workers. A kind with no
job done yet takes the mean of all jobs done, so the first lines of a `cell` run overestimate: its
constraint searches run first and take longest. Run 20261221-130156-6fe345 (`utmost-fin spot
DFFHQNx1_ASAP7_75t_R --against liberty/utmost_fin_SEQ_RVT_TT.lib --jobs 2`, into its own folder)
printed this:

    utmost-fin spot DFFHQNx1_ASAP7_75t_R: 0 of 11 jobs: constraint points 0 of 1, delay edges 0 of 2, leakage states 0 of 8
    utmost-fin spot DFFHQNx1_ASAP7_75t_R: 1 of 11 jobs (9%) after 1 s, about 6 s left: constraint points 0 of 1, delay edges 1 of 2, leakage states 0 of 8
    utmost-fin spot DFFHQNx1_ASAP7_75t_R: 5 of 11 jobs (45%) after 4 s, about 2 s left: constraint points 1 of 1, delay edges 2 of 2, leakage states 2 of 8
    utmost-fin spot DFFHQNx1_ASAP7_75t_R: 11 of 11 jobs (100%) after 6 s: constraint points 1 of 1, delay edges 2 of 2, leakage states 8 of 8

The report on stdout is unchanged. Ctrl-C ends a run with exit status 130. ngspice cannot be
stopped inside an analysis, so the interrupt takes effect when the analysis under way returns, and
jobs not yet started never start.

`make test` builds the CI sample afresh (`scripts/sample.sh`: both tables, `MN7=bulge_end`,
`MN11=short_three_fin`, the whole-cell case `all=neck:7`, the long tapered DFFHQNx1 in
`build/long_taper` and drawn DFFLQNx2, spot runs of every
carried cell and variant, the tables, spot runs and sample library of every other corner and
flavour (see Corners), the second leakage simulation of the built library, then the short
reports), runs pytest, runs `signoff run signoff/utmost-fin.toml` and the sample configuration of
each flavour (`signoff/sample_rvt.toml`, `sample_lvt.toml`, `sample_slvt.toml`), prints `signoff/pending` and fails when an accuracy gate
stands there or when its `leakage_groups` rows differ from the cells the build and the committed
release runs left out. Each stage prints its wall time. The CI sample leaves the EGL variants of its
DFFHQNx1 builds unmeasured (`--no-egl`): nothing in CI reads them, and the release run measures
them for the committed cell reports.

On 2 cores (`taskset -c 0,1`), from a fresh clone with an empty HOME, `.ci/run` took 1365 s at
commit 7633339: set-up 31 s, sample 686 s, pytest 236 s (1268 passed and 1 listed miss), signoff
247 s with the thirteen planted faults (105 s of it), and the sample configurations 165 s (RVT
48 s, LVT 58 s, SLVT 59 s; its CI log, started at 00:05 UTC on 2026-12-22, green). Nothing else
of ours ran on the machine meanwhile. Commit c27ad15 had taken 2007 s (sample 1050 s, pytest
323 s, signoff 337 s with twelve faults), and 570081d, before the held-state repair, 1333 s
(pytest 220 s, faults 65 s), so the planted fault `biased_hold` and its test add about 40 s to the
faults and 16 s to pytest. Two runs of the same commit can differ by a few minutes.

## Cell replacement

A distortion is `DEVICE=CONTOUR`. `DEVICE` is the kit's name (`M7`) or the name with a type letter
(`MN7` is M7 and must be n-type). The contour's type and fin count must match the device, and a
mismatch lists the cell's devices. The distorted cell is named `<cell>__<tag>`, with the tag from
`--name` or the contour names. Device lines are rewritten for OSDI (`M7 ... L=2e-08 W=2.7e-08
nfin=1 $X=...` becomes `NM7 ... l=2e-08 nfin=1`), and the kit's parasitic resistors below 0.05 Ohm
are raised to 0.05 Ohm, because 1e-5 Ohm resistors made the DFFHQNx1 op come out NaN. Contours
are JSON, in `nm` or `um`. A contour's name becomes a file name and part of a Liberty cell name, so
it must be a Liberty identifier of at most 60 characters (a letter or underscore, then letters,
digits and underscores), and the reader refuses any other name with an error that names the file
and the field:

    {"name": "neck_right", "type": "nmos", "flavour": "rvt", "unit": "nm",
     "fins": [[20.1, 20.0, 19.8], [19.2, 18.6, 18.1], [17.4, 17.0, 17.2]]}

`python -m utmost_fin.device.shapes tests/cases` writes the generated cases (near-rectangles,
necks, bulges) with fixed seeds. `--distort all=FAMILY:SEED` gives every device of the cell its
own contour from that family (three slices per fin), which is what a cell looks like after
lithography.

`python -m utmost_fin.device.taper tests/cases/long_taper` writes the long tapered case of
DFFHQNx1: every device's slices run from 5% over the drawn length at one end of the gate to 30%
at the other, and a fixed seed picks the long end of each device. It moves CLK to QN by 9.61 ps
against a tolerance of 6.43 ps (rise delay at 80 ps and 11.52 fF), so the arc gate can fail on it,
and its equivalent stays within 0.56% of the sliced cell (run 20261221-130740-33427f). Its sliced
netlist also needs the leakage op's start from every written node in (CLK * !D * !QN), where the
start from the nodes near a rail and KLU both flip QN high. The CI sample builds it in
`build/long_taper`, which starts with copies of the TT tables and the cell cache, so it never
enters the library that signoff compares with the release, and the planted fault that leaves the
distorted devices at drawn L fails on its arcs (`drawn_length_arcs`) as well as on leakage.

## Cells

The first release has six cells, each drawn and with a whole-cell distortion (`all=neck:7`), and
DFFHQNx1 has two single-device cases besides. DFFASRHQNx1_ASAP7_75t_R stands in for ASYNC_DFFHx1,
which no kit netlist holds.

| cell | kind | arcs | constraints |
|---|---|---|---|
| DFFHQNx1 | flop, rising edge | CLK to QN | setup and hold of D, CLK pulse width high and low |
| DFFLQNx2 | flop, falling edge | CLK to QN | setup and hold of D, CLK pulse width high and low |
| DHLx1 | latch, open while CLK is high | CLK to Q, D to Q | setup and hold of D at CLK's fall, CLK pulse width high |
| ICGx2 | clock gate, latch open while CLK is low | CLK to GCLK | setup and hold of ENA and SE at CLK's rise, CLK pulse width low, and high while enabled |
| SDFHx1 | scan flop | CLK to QN | setup and hold of D, SI and SE, CLK pulse width high and low |
| DFFASRHQNx1 | flop with set and reset | CLK, SETN and RESETN to QN | setup and hold of D, recovery and removal of SETN and RESETN, pulse widths of CLK, SETN and RESETN |

The leakage states come from the functions and are held to the kit's `when` sets (8, 8, 6, 12, 32
and 20). Where a constraint depends on the other inputs (SE's on D and SI, say), every side state
is measured and the table takes the largest value.

Each delay edge is written once. A transient steps through its write vectors (200 ps each, with a
full clock cycle among them and 0.72 fF on the output), and every point of the edge's 5 x 5 grid
starts from the voltage of every node at the end of that write, which `.ic` holds through the
run's op; the input's ramp begins 20 ps after the start. A delay run does not start from an op of
the held inputs, as a trial does, because the write leaves some nodes where no op would put them
and the edge must meet them as a running cell does. `tests/test_arcs.py` holds the restart to one
transient through the write and on through the edge within 0.02 ps at two points, and
`tests/test_cell_gates.py` holds the table at 80 ps and 11.52 fF to the second of three clock
edges in one transient within 0.1%. A run stops once its output has stayed within 2% of its rail
for 20 ps, from where the points before it settled, and runs again to `window_for(slew, load)`
when it has not settled by then (the first point of each edge always runs that long). Where a
run stops moves no crossing before it, so no table value depends on it.

Every constraint and pulse trial starts from the DC state of its written state. A transient writes
the state once, the nodes within 5% of a rail at its end seed the op at the start of each trial,
and the op must hold the output's level. The trial's inputs then move from the held levels. A trial
whose transient meets a time step too small runs once more with Gear integration, then once more
with a 1 ps maximum step in place of 2 ps, and fails if that run does too. SDFHx1's hold of SE (SE
rising at 5 ps, CLK at 20 ps) needed Gear at 7 ps before the edge and the smaller step at 9 ps
before it.

The start matters. Started from every node where the write transient left it (`.ic` and `uic`, no
op), SETN's removal on DFFASRHQNx1 with all=neck:7 at 5 ps on SETN and 20 ps on CLK reads 30 ps
where the op gives 33 ps (`reports/constraint_start.md`, run 20261220-195117-d1ba49, equivalent and
sliced alike). The write leaves the node between the pmos devices M22 (gated by RESETN), M21 and
M20 at 0.30 V, and it takes about 10 us at the held inputs to reach the op's 0.70 V. After a 10 us
hold no node differs from the op by more than 10 mV and the value is 32 ps, which is also what a
`uic` start from the op's own node voltages gives, so the last picosecond belongs to the start
without an op and not to a node.
`tests/test_constraint_start.py` runs that point in a new worker and in one that first ran other
cells, another written state and a Gear option, and requires the two to agree within 0.5 ps.

Each search is a bisection to 1 ps on the grid of its bracket (-100 to 156 ps for setup, hold,
recovery and removal, 1 to 129 ps for pulse widths). The nine points of one table (three pin and
three clock transitions) run in one job, in an order that changes one transition at a time. Each
search starts where the values before it point (`constraints.predicted`): a clock transition step
repeats the same step of the nearest row that has it, and otherwise the values run on in a straight
line in transition. A distorted variant's search starts from the drawn cell's value at the same
point, moved by the variant's own shift at the point before, and its job starts as soon as the
drawn cell's job of the same table has ended. The search steps away from its start by 1, 2, 4 ps
and so on until a failing and a passing point bound the answer, then bisects. Every point tried
lies on the same 1 ps grid, so where passing is monotonic in the interval the answer is the one
the full bracket gives, and only the number of trials depends on the start.

An enabled clock gate's GCLK follows a CLK high pulse and stores nothing, so that pulse passes when
GCLK rises within the 10% pushout and comes within 10% of VDD. Signoff finds no input sequence that
shows this pulse, nor DFFASRHQNx1's SETN-to-QN rise (SETN released while RESETN holds), and says so
in a note; `tests/test_unsimulated_arcs.py` holds both to the committed library at one point with a
deck of its own, the pulse for ICGx2 drawn and with all=neck:7 under each enabling side that was
measured.

We found no Liberty form that gets this pulse simulated. With signoff 1.6c we tried the kit's two
`when` groups, `when` groups that follow our measured sides (together and one per side), `sdf_cond`
beside `when`, and the cell keys `legal`, `step_ns` and `vectors`, and the note stayed every time
(with `vectors` signoff also stops simulating the cell's other constraints). The kit's split also
fails our low pulse under `(!ENA * !SE)`, where signoff finds the drawn cell working at 20.3 ps
against the table's 29 ps, because our table takes the wider of the two ENA levels. So the groups
carry no `when`, and the high pulse applies in every state, which is conservative where the gate is
disabled. Signoff fails nothing under its note, so the open item stands in `signoff/pending` under
our own key, `project:icg_high_pulse_simulated`, with a 'tool:' reason, and the test above stands
in.

The release library, `liberty/utmost_fin_SEQ_RVT_TT.lib`, is written by `scripts/release.sh TT
rvt`, which characterises all of the above into `build-release/TT_rvt/`, writes the library, runs
the second leakage simulation and then signoff with the flavour's configuration
(`signoff/release_rvt.toml`, which holds the FF and SS libraries too; see Corners). The build
folder keeps its own record, `build.json`: the stamp of the sources (our code, decks, contours,
the configuration and the kit files) and the command of the run that builds it, written when the
build starts and marked built at its end, which fails if the sources changed in between. The
release summary, `reports/releases/TT_rvt.md`, takes the stamp and the command from that record,
with the runs, the verdict and the run that started signoff, and lists only the cell records that
the library's header names with their runs (`Cell records read`). On a pass the library and its
cell reports are copied into `liberty/` and `reports/cells/TT/`. A library whose committed summary
records a pass of the current stamp is not built again, nor is one whose folder was built from
today's sources, so the libraries of the next release can be built one at a time over several
sessions. A folder built from other sources, or holding outputs without a record, is emptied and
built again by its own corner's run, and another corner's run refuses it and names the folder and
both stamps. `bench/release_time.py` runs the
script into an empty folder and prints its wall time, each cell's share, and per cell the share of
leakage states, delay grid, constraint and pulse trials with their transients (it gates nothing).
CI cannot afford the whole run on two
cores, so `make test` builds the DFFHQNx1 cases and DFFLQNx2 drawn whole and carries the other
cells over from the committed file (`utmost-fin cell ... --carry`). `utmost-fin spot` measures
every carried cell again at sample points: every leakage state, every arc at two grid points
(20 ps and 2.88 fF, and the largest slew and load, 80 ps and 11.52 fF), and for a drawn cell the
first setup or recovery table of each constrained pin at 5 ps on the pin and 80 ps on the clock.
`tests/test_release.py` holds them to the committed tables within 1% or 0.5 ps, and the leakage to
the release run's committed cell report (`reports/cells/TT/leakage/`) within 1% or 0.5 pW. A spot
run whose report is missing fails. For each carried variant (the `all=neck:7` cases of the five
cells other than DFFHQNx1) the spot measures the equivalent and the sliced netlist at the same
points, and the cell gate (leakage 5% or 1 pW per state, delay and slew 5% or 2 ps) is taken
there, so every released variant is gated in CI: the DFFHQNx1 cases at every point, the others at
their sample points. Signoff then simulates every cell of the built library, carried ones
included.

`tests/test_written_tables.py` reads each constraint and pulse-width table of the built library
back and holds it to the records it was written from: the value of the rising pin under
`rise_constraint`, the high pulse under `rise_constraint` of `min_pulse_width`, and the largest
side everywhere. The planted faults that trade a table's edges or a pulse's levels are caught
there.

Two designs check that the Liberty works in a flow. A path of two DFFHQNx1 with the kit's INVx1
between them (`sta/two_flop.v`) is timed by OpenSTA and simulated in ngspice with the sliced
netlist for the launching flop. A 4-bit counter (`sta/counter.v`) is mapped by Yosys with
`dfflibmap` on our Liberty and `abc` on the kit's combinational Liberty, and OpenSTA times it
without a warning; `tests/test_mapping.py` times it at a 40 ps clock and requires its
register-to-register paths to fail setup there. `python -m utmost_fin.mapping LIB...` maps and times it on each
of our libraries given, taking the corner and flavour from the library's name, and prints the flops
it mapped, the register setup and hold slacks and the `max_transition` and `max_capacitance`
violations (`--markdown FILE` writes the table too; `reports/counter.md` holds the nine).

## Flavours

The kit's three threshold flavours run through the same flow: rvt, lvt and slvt, whose cells end
in `_ASAP7_75t_R`, `_L` and `_SL`. A cell takes its netlist from its flavour's file
(`asap7sc7p5t_28_L.sp`), its devices from that flavour's models (`nmos_lvt`, `pmos_lvt`), and its
library header, units, thresholds and kit reference from the kit's SEQ Liberty of that flavour.
The six cells' functions, states, arcs and constraints are the same in every flavour, so we keep
them under the RVT names, and a cell of any flavour finds its entry there (`kit.ByCell`).

Device tables are built per flavour (`utmost-fin tables --flavour L`) into
`build/tables/TT/lvt/`. The drawn L of the six cells is read again from the flavour's netlist, and
`tables` stops when it differs from the RVT netlist's. Contours carry their flavour.
`tests/cases/lvt/` and `tests/cases/slvt/` hold the 36 family cases in those flavours (the RVT
shapes, from the same generator), a cell refuses a contour of another flavour, and
`all=FAMILY:SEED` draws its contours in the cell's flavour. The single-device contours of
`tests/cases/` are RVT, so the L and SL releases hold the six cells drawn and with `all=neck:7`.

The device figures of both flavours at TT come from the tables runs 20261221-032006-3a979f and
20261221-032011-53795a (LVT) and 20261221-032017-b79bf4 and 20261221-032022-731638 (SLVT), with
the gates of `tests/test_gates.py`: at unseen points the worst errors are -3.98e-05% (nmos) and
+4.04e-05% (pmos) in LVT and -3.50e-05% and +3.90e-05% in SLVT, and over the 36 cases of each
flavour the equivalent device meets the sliced one within -3.6e-05% (Ion) and -1.7e-05% (Ioff) in
LVT and -3.5e-05% and -1.1e-05% in SLVT. The libraries of both flavours, at TT, FF and SS, are in
The nine libraries (Corners). The unseen-points gate, the device gate over each flavour's cases,
beta and the EGL lengths run in `tests/test_gates.py`, and `reports/egl_lvt.md`, `egl_slvt.md`,
`beta_lvt.md` and `beta_slvt.md` are those reports (runs 20261221-032301-f3d0e3 to
20261221-032319-6c87f4).

Two findings of the first TT runs in these flavours changed the method for every flavour.
Signoff's first LVT run found SETN's low pulse width on DFFASRHQNx1_ASAP7_75t_L short (22 ps in the
table at 5 ps, and the cell still failing at 24 ps with CLK high), because SETN's and RESETN's
pulses were measured with CLK low only. Measurement version 14 takes them over every level of CLK
and D, and the LVT table is now 29 ps there. The sliced SDFHx1_ASAP7_75t_SL with `all=neck:7` in
state (CLK * !D * !SE * SI * QN) converged with the Sparse solver to an op with QN at 0.40 V, where
its equivalent netlist holds the rail; a leakage op that misses its state is now solved once more
with KLU, with the same circuit and tolerances, which holds the state (15654.4 pW against the
equivalent's 15656.1 pW in run 20261221-045300-c0afcf).

## Corners

The kit's fast and slow corners run through the same flow as TT. FF takes `7nm_FF.pm` at 0.77 V and
0 C, SS takes `7nm_SS.pm` at 0.63 V and 100 C, and each reads its supply, temperature and header
from the kit's SEQ Liberty of that corner, which is also its reference. Every command takes
`--corner FF` or `--corner SS`, and tables, netlists, cell records and libraries go under the
corner's and the flavour's names (`build/tables/FF/rvt/`, `build/lib/SS/lvt/`). Le and NFINe are solved at each corner from
that corner's tables. A sliced netlist holds the contour's own lengths, so it is the same file at
every corner.

`scripts/release.sh CORNER FLAVOUR` writes the library of one corner and flavour, such as
`liberty/utmost_fin_SEQ_LVT_SS.lib` for `SS lvt`, with the same cells and variants as TT in that
flavour: the six cells drawn and with `all=neck:7`, and in RVT also DFFHQNx1's two single-device
cases. Signoff judges every cell of a configuration at every corner of it, so the three libraries
of a flavour share one configuration, `signoff/release_rvt.toml`, `release_lvt.toml` or
`release_slvt.toml`. `release.sh` builds the library of its own corner and then, once every corner
of the configuration has its library under `build-release/`, runs signoff once, writes the summary
of each corner (`reports/releases/FF_lvt.md`) and on a pass copies every library. A corner whose
library is missing leaves the run with "signoff ... waits for the libraries of SS". It also checks
that each corner wrote the same sliced netlists, since signoff reads them from the first corner's
folder.

### The nine libraries

Each library comes from its own build folder. Its release summary is in `reports/releases/`
(`SS_slvt.md`), its figures in `reports/release.md` (TT RVT), `release_ff.md`, `release_ss.md`,
`release_lvt.md`, `release_ff_lvt.md` and so on, and the counter's figures of all nine in
`reports/counter.md` (run 20261221-170416-40b597, `python -m utmost_fin.mapping` over the committed
libraries). The cell gate is the equivalent against the sliced netlist in the same deck, and each
worst error has the largest shift and the tolerance there beside it. The path is the two-flop
path, OpenSTA against ngspice, launched by DFFHQNx1 with `all=neck:7` (TT RVT: `MN7=bulge_end`).
The counter is mapped by Yosys onto DFFHQNx1 and timed by OpenSTA at a 1 ns clock, with no
`max_transition` or `max_capacitance` violation on any library. Build time is one run of
`release.sh` on 7 workers of the 8 cores, without signoff.

| library | signoff `reference` median | cell gate, worst leakage | cell gate, worst delay or slew | path rise, fall | counter setup slack | second leakage simulation | build | verdict |
|---|---|---|---|---|---|---|---|---|
| RVT TT | 3.73% | +0.584%, SDFHx1 (23.5 pW, 13 pW) | -0.317%, ICGx2 (0.962 ps, 2.51 ps) | +5.59%, +4.19% | 853.0 ps | 44 of 44, worst +0.281% | 14.9 min | PASS release_rvt; leakage groups 6 of 6 out |
| RVT FF | 2.50% | -2.248%, SDFHx1 (13 pW, 8.1 pW) | -0.434%, DFFLQNx2 (2.06 ps, 3.9 ps) | +4.77%, +3.70% | 896.4 ps | 44 of 44, worst -0.146% | not timed as one run | PASS release_rvt; leakage groups kept |
| RVT SS | 5.66% | +0.035%, DFFASRHQNx1 (367 pW, 226 pW) | -0.176%, ICGx2 (1.63 ps, 4.37 ps) | +5.70%, +4.29% | 772.1 ps | 44 of 44, worst +0.031% | 15.4 min | PASS release_rvt; leakage groups kept |
| LVT TT | 2.99% | +0.100%, SDFHx1 (261 pW, 119 pW) | -0.213%, DFFLQNx2 (2.22 ps, 4.2 ps) | +5.03%, +3.46% | 889.4 ps | 36 of 36, worst -0.020% | 11.9 min | PASS release_lvt; leakage groups 6 of 6 out |
| LVT FF | 2.15% | +0.199%, DFFASRHQNx1 (196 pW, 67.2 pW) | -0.614%, ICGx2 (0.555 ps, 2 ps) | +4.57%, +3.24% | 917.5 ps | 36 of 36, worst +0.031% | 9.3 min | PASS release_lvt; leakage groups 6 of 6 out |
| LVT SS | 4.63% | +0.014%, DFFASRHQNx1 (2.42e+03 pW, 1.36e+03 pW) | -0.149%, DHLx1 (3.12 ps, 6.91 ps) | +5.34%, +3.73% | 838.9 ps | 36 of 36, worst +0.006% | 10.5 min | PASS release_lvt; leakage groups 2 of 6 out |
| SLVT TT | 2.30% | +0.021%, DFFASRHQNx1 (3.1e+03 pW, 1.29e+03 pW) | -0.240%, DHLx1 (1.19 ps, 3.96 ps) | +4.74%, +2.92% | 909.5 ps | 36 of 36, worst -0.003% | 8.4 min | PASS release_slvt; leakage groups 6 of 6 out |
| SLVT FF | 1.57% | +0.039%, SDFHx1 (1.95e+03 pW, 762 pW) | +0.781%, DHLx1 (0.779 ps, 2.3 ps) | +4.25%, +2.76% | 928.2 ps | 36 of 36, worst -0.009% | 8.5 min | PASS release_slvt; leakage groups 6 of 6 out |
| SLVT SS | 3.63% | second build: +0.009%, DFFASRHQNx1 (1.46e+04 pW, 9.43e+03 pW) | second build: -0.164%, DFFLQNx2 (2.57 ps, 4.7 ps) | +5.12%, +2.96% | 872.8 ps | second build: 36 of 36, worst -0.001% | 9.3 min (second build) | PASS release_slvt (first build); leakage groups kept |

The kit leakage median of each cell over its drawn states (limit 25%); "out" marks a cell whose
leakage groups are left out of the library, in the drawn cell and every variant, and which stands
in `signoff/pending` as `project:leakage_groups:<cell>/<corner>`:

| cell | RVT TT | RVT FF | RVT SS | LVT TT | LVT FF | LVT SS | SLVT TT | SLVT FF | SLVT SS |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | 27.3%, out | 19.96% | 23.90% | 32.63%, out | 35.88%, out | 24.88% | 32.15%, out | 36.48%, out | 24.56% |
| DFFLQNx2 | 27.3%, out | 19.92% | 24.07% | 32.64%, out | 35.85%, out | 25.03%, out | 32.18%, out | 36.46%, out | 24.74% |
| DHLx1 | 27.5%, out | 20.40% | 23.98% | 32.74%, out | 36.07%, out | 24.98% | 32.25%, out | 36.61%, out | 24.78% |
| ICGx2 | 25.6%, out | 20.16% | 22.64% | 31.15%, out | 34.24%, out | 23.55% | 30.70%, out | 35.19%, out | 23.28% |
| SDFHx1 | 26.9%, out | 19.98% | 23.32% | 31.92%, out | 35.39%, out | 24.29% | 31.48%, out | 35.89%, out | 23.99% |
| DFFASRHQNx1 | 26.5%, out | 18.70% | 24.13% | 32.80%, out | 35.33%, out | 25.16%, out | 32.42%, out | 36.60%, out | 24.85% |

The runs. RVT: one signoff run of `signoff/release_rvt.toml`, started by `scripts/release.sh FF
rvt` at 11:18 UTC on 2026-12-21, judged the three libraries (995 `arcs` items, 223 s on 8 cores).
LVT: one run of `release_lvt.toml`, started by `scripts/release.sh SS lvt`, judged TT, FF and SS
in 252 s on 8 cores. SLVT: one run of `release_slvt.toml`, started by `scripts/release.sh SS
slvt`, ended in `SIGNOFF PASS release_slvt: 5 passed`, as each SLVT summary records; its log was in
the build folders, which the machine's restart at 17:00 UTC took. A second run of the same
configuration at 17:13 UTC read the three committed SLVT libraries and the sliced netlists of a
second SS build (834 `arcs` items, 283 s on 8 cores) and ended in `SIGNOFF PASS release_slvt: 5
passed` too, and the SLVT `reference` medians above are its figures. That
second SS build (17:02 to 17:12 UTC, cell runs 20261221-170249-b75d1f to 20261221-170823-e0b2d0)
wrote a library that is the committed one byte for byte but for the run ids of its header, and
`reports/release_ss_slvt.md` reads it. So the SLVT SS row joins two builds: its cell gate, second
leakage simulation and build time are the second build's, its verdict is that of the first
signoff run on the committed library, whose release summary describes the first build (cell runs
below), and its `reference` median is the second signoff run's. The full-tables rebuild of SLVT
replaces both. The cell runs of the libraries:

| library | cell runs | second leakage simulation |
|---|---|---|
| TT RVT | 20261221-091418-9e6fd5 to 20261221-092338-1939e8 | 20261221-092831-d18d33 |
| FF RVT | over several runs, each in `reports/release_ff.md` | 20261221-111822-336315 |
| SS RVT | 20261221-085848-498218 to 20261221-090837-7cb1ab | 20261221-091340-0ce33e |
| TT LVT | 20261221-154608-e0b6b7 to 20261221-155256-542c76 | 20261221-155721-f67213 |
| FF LVT | 20261221-155801-062d07 to 20261221-160334-e5ecde | 20261221-160643-927693 |
| SS LVT | 20261221-160718-867871 to 20261221-161321-0986c6 | 20261221-161706-81ffd2 |
| TT SLVT | 20261221-162155-0a92ec to 20261221-162642-32d9a2 | 20261221-162948-c9ade0 |
| FF SLVT | 20261221-163019-0350e3 to 20261221-163503-92fbe5 | 20261221-163820-b6288e |
| SS SLVT | 20261221-163846-80c251 to 20261221-164411-d88e66 | 20261221-164704-5dd618 |

The LVT and SLVT libraries were built one after the other on 2026-12-21, with probes of ours on the
eighth core; the SS LVT time is the run's 879 s less its signoff. The LVT and SLVT TT libraries were
built again for this release, over the first ones of that morning, because their sources had moved
since; 6 LVT and 7 SLVT values moved with the hold of a settled delay run, 50 to 20 ps (see the end
of this file). No committed library's build folder holds a build record, and the sources have
moved since each was built, so `release.sh` would build every library again from nothing; that
build has not been run. The RVT TT and SS summaries were written by the signoff step of
`release.sh FF rvt` with that run's stamp, which each now says beside its Sources line.

Every library passes its signoff, the claim gate in every variant, state and grid point, the
second leakage simulation and the 10% path gate. What is not met is the kit leakage rule: at TT
every cell of every flavour misses it, and at FF every LVT and SLVT cell, by 34 to 37%, because the
installed BSIM-CMG 111 gives less current below threshold than the cards' version 107 (Leakage
against the kit). At FF, RVT's cells read about 20% and keep their groups. At SS the kit's own
combinational cells read -24.9% in LVT and -24.5% in SLVT (`reports/kit_offset.md`), so our cells
lie at the limit itself: in LVT DFFASRHQNx1 (25.16%) and DFFLQNx2 (25.03%) miss while DHLx1
(24.98%) and DFFHQNx1 (24.88%) meet it, and in SLVT every cell meets it by 0.15 to 1.7 points.
A small move of the model or of our reading would move SS cells across the limit either way. At
FF and SS signoff's `arcs` check compares our leakage where the groups are kept.

In RVT, commit 22e2ddf, after the signoff run, moved the hold of a written state into one function
shared by the characterisation and the second leakage simulation; the held values of the FF cases
did not move (131.08 and 131.12 pW again). The repairs of P3 (`doc/design_review.rst`) took the
second simulation off that function again. The first RVT signoff run failed one item, the sliced
DFFASRHQNx1 with `all=neck:7` at ff, whose op stopped in signoff's own deck as it had in ours (C1
below); every release configuration now runs every simulation with `itl1=1000`, under which that
item passes, and a run that converged within 100 iterations cannot move.
`tests/test_newton_limit.py` holds this at one delay point and one leakage state of DFFHQNx1 drawn at
FF (47.301 ps, 25.482 ps and 132.452 pW under both limits in a run of that test on 2026-12-21, which records no run id). The RVT TT library has the
same values as the TT library before it, but for its header. The RVT FF figure of -2.25% is
SDFHx1's (CLK * !D * !SE * SI * QN), 158.3 pW against 162.0 pW for the sliced cell.

The FF runs found seven failures that TT and SS never showed, most of them only in some orders of
jobs in a worker, and each now has its repair (`doc/design_review.rst`, C1 to C7). An op that stops
after ngspice's 100 Newton iterations (the write of the sliced DFFLQNx2 with `all=neck:7`, a leakage
op and a capacitance run of the sliced ICGx2, the kit offset op of HB4xp67) is loaded again and run
with `itl1=1000`, and a constraint trial gets that as its fourth run. A leakage op that misses its
state from the nodes near a rail and again with KLU starts a third time from every written node,
which held ICGx2's (CLK * ENA * SE * !GCLK) there. Where no op holds the state, as for the sliced
DFFASRHQNx1 with `all=neck:7` in (CLK * D * RESETN * !SETN * !QN), where no op converges, and the
sliced SDFHx1 with `all=neck:7` in (!CLK * !D * !SE * SI * QN), where every op finds QN low, the
state is held for 100 us by a transient from every written node and read at its end (131.08 and
190.96 pW, where the equivalents' ops give 131.54 and 191.20 pW). Two more states of that sliced
SDFHx1, (CLK * !D * !SE * !SI * QN) and (CLK * !D * SE * !SI * QN), are read so as well (157.44 and
149.28 pW); they are not extremes, so the second leakage simulation does not check them. A hold
whose outputs leave their rails is an error. The second leakage simulation could not write the
DFFASRHQNx1 state with VDD at 0 V either, so a write that fails there runs with VSS at 0 V, and its
nodes are moved down by Vdd before its hold. It now reads these states another way (see Leakage
against the kit): SDFHx1's by an op from the end of its own hold (190.91 pW), and DFFASRHQNx1's,
where Newton does not converge from there either, by ngspice's means over that hold (131.10 pW,
run 20261221-235323-1c9a00). The same sliced netlist found no op
for a capacitance run of RESETN, and pin capacitance is now measured only on the variants that go
into Liberty (drawn and equivalent), since nothing read the others'. A write whose op fails with
more iterations too (the sliced SDFHx1 with `all=neck:7` before CLK rise -> QN rise) starts without
an op, every node at 0 V, and the state it leaves is checked by whatever uses it. A delay run that
stops on a time step too small runs again as a trial does (DFFASRHQNx1's SETN rise at 5 ps). Device
ops and sweeps run without ngspice's transient way to an op. A failed op is solved with KLU, and then
with every terminal lowered by half the source voltage, read from the model's own drain current:
pmos_rvt at FF, NFIN 1 and 20.875 nm finds no op otherwise, because one unit in the last place of
its internal source node is worth more than abstol (P10 in `doc/design_review.rst`). nmos_rvt at
24.5 nm, NFIN 2, read 0.25% high at FF through the transient way, and the TT and SS tables did not
move by a bit. None of these repairs moves a run that passed before, so the measurement version stays at 14.

### Corner transfer

`python -m utmost_fin.report.corners` writes `reports/corners.md`: for each flavour (`--flavour
rvt,lvt,slvt`), Le and NFINe of every committed contour case of the flavour at TT, FF and SS, and
the Ion and Ioff error of the TT equivalent used unchanged at FF and at SS against the sliced
device there. For DFFHQNx1 with `all=neck:7` of each flavour it puts the TT equivalents into the
FF and SS netlists and holds them against the sliced cell at that corner, in every leakage state
and every point of the delay and slew grid, beside the corner's own equivalents.

In run 20261221-155440-fcc248 (device tables and cell runs of 20261221-154624-6ecc3c to
20261221-155133-268d6b, each named in the report), the TT equivalent meets the device gate at FF
and at SS in every case of every flavour, and the TT equivalents of DFFHQNx1 with `all=neck:7`
pass the cell gate at FF and at SS in all 108 points in each flavour:

| flavour | cases | Le moves, TT to FF or SS | NFINe moves | worst device error of the TT equivalent | worst cell error of the TT equivalents, leakage and arc |
|---|---|---|---|---|---|
| RVT | 42 | 0.240 nm | 0.21% | Ioff of bulge_nmos_f2_s1, -0.53% at FF, +0.88% at SS | -0.212% and -0.175% at FF, +0.176% and -0.181% at SS |
| LVT | 36 | 0.057 nm | 0.03% | Ioff of bulge_pmos_f2_s1 at FF (-0.50%), of bulge_nmos_f2_s1 at SS (+0.47%) | -0.245% and -0.168% at FF, +0.152% and -0.171% at SS |
| SLVT | 36 | 0.054 nm | 0.05% | Ioff of bulge_pmos_f2_s1 at FF (-0.51%), of bulge_nmos_f2_s1 at SS (+0.39%) | -0.250% and -0.166% at FF, +0.144% and -0.156% at SS |

The TT equivalents are about as close as each corner's own (RVT +0.21% and -0.22% at FF). For
these cases, then, one equivalent per device solved at TT would serve all three corners in every
flavour. Each library is still built from equivalents solved at its own corner, which costs
nothing but a table per corner. At FF, nmos_rvt's alpha_on/alpha_off peaks at 27.0 nm inside the
table span, so a contour whose current ratio lies above the ratio at 28 nm would have two
equivalents; no committed case comes near it, and the ratio is monotonic in LVT and SLVT at every
corner.

CI builds only the TT RVT library. For each of the other eight it builds the tables of that corner
and flavour, measures DFFHQNx1 drawn and with `all=neck:7` at spot's sample points (every leakage
state, two grid points per arc, one constraint point per pin) and holds them to the committed
library (`tests/test_libraries.py`, the bounds of the carried TT RVT cells), writes a sample
library of those two cells from each committed library (`python -m utmost_fin.release sample`)
and runs each flavour's sample configuration whole (`signoff/sample_rvt.toml` at ff and ss,
`sample_lvt.toml` and `sample_slvt.toml` at tt, ff and ss), so that signoff judges 16
cell-corners rather than the hundred or so of the full libraries (DR21). It also maps the counter
and times it on each library, times the two-flop path at each from the whole-cell variant, holds
the `leakage_groups` rows of every library to the sets that their release runs wrote
(`reports/releases/SS_lvt_leakage_groups.json`), and checks that every committed library has a
release summary that ends in `SIGNOFF PASS` of the configuration it names.

## Sign-off

`signoff` is a tool this project needs; it is on the machine and is not part of this repository.
It reads `signoff/utmost-fin.toml`, which includes the locked `signoff/utmost-fin.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

## Accuracy

Figures of the CI sample are in `reports/summary.md`, each with the run that made it. The gates:

| gate | bound | judged by |
|---|---|---|
| table prediction at unseen L and NFIN | worst 5% | `tests/test_gates.py` (accuracy gate) |
| equivalent device against sliced, every committed case | Ion 5%, Ioff 5% or 1 pA | `tests/test_gates.py` |
| equivalent cell against sliced, same deck, every grid point and state | delay and slew 5% or 2 ps, leakage 5% or 1 pW | `tests/test_cell_gates.py`, `tests/test_long_taper.py` |
| the same for each carried variant, every state and two grid points per arc | as above | `tests/test_release.py` |
| one constraint point from the op, in a new worker and after other jobs | 0.5 ps | `tests/test_constraint_start.py` |
| constraint and pulse tables of the built library against their records | equal | `tests/test_written_tables.py` |
| undistorted leakage against the kit, per cell | median 25% over the cell's states; a cell that misses loses its leakage groups and is listed | `tests/test_cell_gates.py` (accuracy gate) |
| second leakage simulation, lowest and highest state of every cell and sliced variant | 2% or 0.5 pW | `utmost-fin leakcheck`, `tests/test_leakage_check.py` |
| two-flop path, OpenSTA against ngspice | 10% | `tests/test_path.py` (accuracy gate) |
| the same on each of the other eight libraries, launched by DFFHQNx1 with all=neck:7 of the flavour | 10% | `tests/test_libraries.py` (accuracy gate) |
| DFFHQNx1 of each of the other eight libraries, drawn and with all=neck:7, at sample points against the committed library | as the carried RVT cells, and the cell gate there | `tests/test_libraries.py` |
| undistorted leakage of the sample flop against the kit, each of the other eight libraries | median 25%, the verdict of the release run | `tests/test_libraries.py` (accuracy gate) |
| TT equivalent used at FF and SS, every committed case of each flavour and DFFHQNx1 with all=neck:7 | the device and cell gates | `reports/corners.md` (a report; it gates nothing) |
| unseen points and the device gate in LVT and SLVT | as in RVT | `tests/test_gates.py` |
| Liberty interpolation at grid-cell middles | 1.5% | `tests/test_cell_gates.py` |
| delay and slew tables against fresh ngspice | 5% or 2 ps | signoff `arcs` (the TT RVT library, and the sample cells of the other eight) |
| undistorted delays and slews against the kit | median 25% | signoff `reference` (the same libraries) |

Figures of the release library are in `reports/release.md` (run 20261221-110856-921773 read
`build-release/TT_rvt/`, measurement version 14, leakage reading 2), and its release summary is
`reports/releases/TT_rvt.md`: one run of `scripts/release.sh TT rvt` into an empty folder (cell
runs 20261221-091418-9e6fd5 to 20261221-092338-1939e8, second leakage simulation run
20261221-092831-d18d33), signed off with FF and SS in `SIGNOFF PASS release_rvt` (see Corners).
The library before it, from the release benchmark's run (cell runs 20261221-041149-242bbb to
20261221-042253-1898a4, `SIGNOFF PASS release_tt_rvt`), had the same values. All six cells are
in it, drawn and distorted, with their timing, constraints and pin capacitances, and without
leakage groups (below). Every distorted variant passes the cell gate, with a worst leakage error of
+0.58% (SDFHx1) and a worst arc error of -0.32% (ICGx2). Against the library of measurement version
12 no delay or slew moved by more than 0.01 ps (Release time), and SETN's low pulse width on
DFFASRHQNx1 grew from 27, 35 and 61 ps to 35, 41 and 65 ps at 5, 20 and 80 ps once CLK high was
measured too (26 to 35 ps at 5 ps with all=neck:7, and RESETN's by at most 1 ps; see Flavours). Signoff had found SETN's removal on
DFFASRHQNx1_ASAP7_75t_R__all_neck7 short when our trials started after a written transient (CI log
of 02:03 UTC on 2026-12-20); from the op the table gives 33 ps there, and signoff's cell works at
35 ps (CI log of 16:21 UTC on 2026-12-20, 2 cores, which ended in SIGNOFF PASS).

### Release time

`bench/release_time.py` times the release run of one library on 8 cores, into an empty folder.
TT RVT, with every variant, gate and figure of the release, over three steps:

| cell | 3c5f8a9 (s) | 9692a87 (s) | b1baab7 (s) | d5c5150 (s) | 3be5773 (s) | delay grid | constraint trials | pulse trials |
|---|---|---|---|---|---|---|---|---|
| SDFHx1 | 784 | 563 | 389 | 359 | 285 | 20% (1040 transients) | 47% (2000) | 4% (146) |
| DFFASRHQNx1 | 1623 | 771 | 277 | 340 | 295 | 45% (2350) | 18% (680) | 13% (450) |
| ICGx2 | 348 | 241 | 94 | 121 | 92 | 31% (923) | 35% (658) | 6% (148) |
| DFFHQNx1, three variants | 227 | 154 | 89 | 97 | 81 | 25% (681) | 34% (580) | 15% (230) |
| DFFLQNx2 | 136 | 80 | 52 | 52 | 43 | 20% (261) | 41% (338) | 17% (142) |
| DHLx1 | 100 | 65 | 30 | 33 | 22 | 40% (520) | 33% (330) | 8% (76) |
| signoff | not run | 144 | 152 | 142 | 105 | | | |
| whole run | 3276 (54.6 min) | 2081 (34.7 min) | 1154 (19.2 min) | 1220 (20.3 min) | 985 (16.4 min) | | | |

The runs: 3c5f8a9 (the release script of then, without signoff) made cell runs
20261220-221939-2b794e to 20261220-230033-a6c0e7, with three single-core probes of ours beside it
for a few minutes; 9692a87 made 20261220-233235-8f9004 to 20261220-235442-dfa5ce; b1baab7 made
20261221-023318-8245d6 to 20261221-024238-36f960; d5c5150 (measurement version 14) made
20261221-041149-242bbb to 20261221-042253-1898a4, the committed library; 3be5773 made
20261221-050127-17772a to 20261221-051035-e40f39. The shares are of each cell's worker time in
the last run; a delay transient is now one run of one point, where it was a write and a point
before. Version 14 doubled DFFASRHQNx1's pulse trials (SETN and RESETN over every level of CLK and
D), and its first run came to 20.3 minutes, over the target. At 3be5773 a delay run holds its
settled output for 20 ps before it stops, where it held it for 50 ps, and the run took 16.4
minutes. That library is the committed one but for its header, and it ended in `SIGNOFF PASS
release_tt_rvt`. Commit 20d076d, whose measurement is that of b1baab7, took 964 s (16.1 min; cell
runs 20261221-021547-0118ab to 20261221-022446-1e7b4a). Between the runs of 20d076d and b1baab7
the same job kind of the same cell took 0.8 to 1.6 times the worker seconds (SDFHx1's delay edges
428 and 704, its capacitance runs 319 and 511), with nothing else running on the machine, so the
machine's own speed moves the figure by a few minutes.

Measurement version 12 (9692a87) started each trial 20 ps after its op, where it came after 600 ps
(200 ps for a pulse) of a circuit at rest, and ended each delay run when its own slew and load had
settled. Version 13 (b1baab7) writes each delay edge once and starts all 25 points from the
written node voltages, stops a run once its output has settled, starts each constraint search from
the values before it, lets a variant's search start as soon as the drawn cell's search of the same
table has ended, and starts the capacitance ramps 20 ps after the op, where they came after 200 ps.
Against the library of version 12, 767 of the 2782 delay, slew and constraint values moved, all of
them delays or slews and none by more than 0.01 ps (the restart); no constraint, pulse width or pin
capacitance moved, and no leakage state of any variant moved. Every figure of `reports/release.md` is the same except the worst arc errors of
DFFASRHQNx1_ASAP7_75t_R__all_neck7 (-0.269% to -0.268%) and SDFHx1_ASAP7_75t_R__all_neck7 (-0.177%
to -0.178%).

### Leakage against the kit

Our leakage of a state is Vdd (0.7 V at TT) times the current that VDD and the inputs held high deliver,
because that is how the kit's tables count it: on the kit's INVx1 with A high, our op meets the
note's figure for the installed models only with the input's current added (38.8 pW in runs
20261221-043532-87335b and 20261221-110856-921773, where VDD alone gave 37.6 pW in run 20261220-181801-f77b8a). An input held low sits at VSS and delivers no power. The characterisation, the
second leakage simulation and the kit comparison all read it this way, and
`tests/test_leakage_sources.py` holds one DFFHQNx1 state to a hand sum of its source currents.

Counted this way, our drawn leakage still reads 21 to 31% below the kit's leakage tables in every
state of the six cells, while the delays agree. The cause is the model version. The model cards
set `version = 107`, while the kit's OSDI library is BSIM-CMG 111.0.0, which ignores that key, and
the note "The kit's leakage tables and the BSIM-CMG version" (section Cause) traces the offset to
it: version 111 gives a triple-gate fin 1.3 to 1.8 times less current below threshold, and BSIM-CMG
107 with the same cards meets the kit's INVx1 tables within 1.4%. On the kit's INVx1 our op gives
35.4 and 38.8 pW where the kit has 53.3 and 49.0 pW (`reports/release.md`, run
20261221-043532-87335b). Over the 618 states of the kit's own INVBUF and SIMPLE cells (RVT, TT),
which our method does not touch, an op of the kit's netlist gives a median of -24.0% against the
kit's tables, and -32.7% and -32.2% over the same cells in LVT and SLVT (`reports/kit_offset.md`,
run 20261221-044030-ea094f, and the same figures again in run 20261221-102224-40a0de). The on
state does not show the
offset: signoff's `reference` check puts our undistorted delays and slews 3.7% from the kit's
tables at the median (CI log of 07:00 UTC on 2026-12-20).

The kit leakage rule is therefore taken per cell: the median error over the cell's drawn states
must be 25% at most. A cell that misses keeps its timing, constraints and pin capacitances, and
its `leakage_power` groups and `cell_leakage_power` are left out of the library, in the drawn cell
and every variant. At TT every cell of every flavour misses (RVT 25.6% for ICGx2 to 27.5% for
DHLx1, LVT 31.2 to 32.8%, SLVT 30.7 to 32.4%), and at FF every LVT and SLVT cell (34.2 to 36.6%),
so none of these carries leakage. RVT's cells meet the rule at FF (about 20%) and at SS (22.6 to
24.1%), and at SS the LVT and SLVT cells lie at the limit itself: two LVT cells miss by 0.03 and
0.16 points and the rest meet it (table of The nine libraries, each median with its measuring run
in the release summaries and `reports/release*.md`). The kit's own INVBUF and SIMPLE cells, which
our method does not touch, read offsets of the same size over their 618 states at each corner: -21.4% (FF)
and -23.9% (SS) in RVT, -33.4% and -24.9% in LVT, -36.6% and -24.5% in SLVT (`reports/kit_offset.md`,
run 20261221-155851-aae1cf). With the installed OSDI at 111 these rows are expected to stand, and
since no release is cut while a row stands in `signoff/pending`, the model version blocks the
release, beside the other rows there. Our header has no `default_cell_leakage_power`, because the kit's header sets
it to 0 and OpenSTA would read a cell without groups as leaking nothing. One comment line of the
header names the cells and why, `utmost-fin cell` and `utmost-fin library` print it, and each
build writes the set to `build/lib/<corner>/<flavour>/leakage_groups.json`, which a release run copies to
`reports/releases/` (`SS_lvt_leakage_groups.json`). Each of these cells stands in
`signoff/pending` as `project:leakage_groups:<cell>/<corner>`, and CI fails when the rows and the
sets of the CI build and the release runs differ either way. Leakage is still measured in every state, the cell gate still
compares equivalent and sliced leakage, and every cell report holds the drawn, equivalent,
sliced and kit leakage per state (`reports/cells/<corner>/`, from the release runs).

With the groups left out, signoff compares no leakage for these cells: its `arcs` check wrote no
leakage item and no note for them (298 items in the CI log of 12:11 UTC on 2026-12-20, 8 cores,
where the CI log of 07:00 UTC had 346 with the groups in). Our own second simulation takes its
place. `utmost-fin leakcheck` simulates the lowest and the highest state of every cell of a
library and of each variant's sliced netlist. A transient writes the state with 500 ps vectors, a
Gear transient of its own holds the inputs for 100 us, and an op solved by Newton alone with KLU
(up to 1000 iterations, no stepping) starts from every node of the hold's end, with VDD at 0 V and
VSS at -0.7 V. Every node of the op must stay within 20 mV of the hold's end and every output at
its rail. Where that op does not converge, the state is read from ngspice's own means over the
last tenth of the hold, whose VDD current may drift by 0.25% at most, and the record says which
reading each row took. None of this shares code with the characterisation's hold
(`measure.hold_state`), so a bias there fails the check where a state is held (the planted fault
`biased_hold`, on the sliced DFFHQNx1 with `all=bulge:6` at FF, whose two extreme states only a
hold holds). The reading, VDD and the inputs held high counted, must agree with our figures within
2% or 0.5 pW, and the two states of every released cell are 21% or more apart (DHLx1 the closest,
122.5 and 148.4 pW in run 20261221-041430-282adf), so a swap fails, as does a factor of 2. On the
committed TT library all 44 states agree, all by the op, the worst by +0.29%
(DFFASRHQNx1_ASAP7_75t_R__all_neck7, sliced, run 20261221-235243-86fc03), and on the FF library
all 44, the worst by -0.28% (run 20261221-235323-1c9a00). The largest node move between the op
and the hold's end was 2.4 mV at TT and 5.0 mV at FF.

Signoff's own leakage deck holds VDD at 0.7 V. With the groups put back in a scratch library, it
read the sliced whole-cell variants from -4.5% to +12.4% off our Liberty, the worst on
DFFASRHQNx1 with RESETN asserted. `python -m utmost_fin.report.leakage_frames build` reads chosen
states of the sliced netlists in both frames and writes `reports/leakage_frames.md` (run
20261220-170729-305840). In the ground frame our op, the held transient and signoff's deck moved
to that frame agree with our Liberty within 0.44%, while in the supply frame the linear solver
alone moves the same op by up to 10.8%. The rest of signoff's gap, up to 2.5%, was the current of
the inputs held high, which signoff counts and which our leakage op of that run did not read (it
does now). No storage node flipped on either side. So our reading stands, and the cell report of
every distorted variant says how its sliced figures are read. While every cell's leakage groups are left out, signoff compares
no leakage of ours, so no 'tool:' row stands for its frame.

## Changes after the first release was tried

A new user's run of the first release, from a fresh clone and with bad inputs, gave six repairs.
Each has its row in `doc/design_review.rst` (F1 to F6) with the test that covers it.

| change | what a user sees now |
|---|---|
| the Ids-Vgs sweep of `utmost-fin equiv` | an op that fails is solved once more with the KLU solver, then with the terminals centred on 0 V; a point that still fails, or reads NaN, is an error that names its Vds and Vgs, the contour, the slice and its L; Le, NFINe and the device gate are printed before the sweeps |
| contour names | a name that is not a Liberty identifier is refused by the reader, and nothing is written outside `--out` |
| corner, flavour, cell and `--jobs` | checked before anything is written; `--corner XX` and `--jobs 0` fail |
| progress | `cell`, `spot` and `leakcheck` print their progress to stderr |
| leakage | the inputs held high are counted, as the kit counts them; a cached record of the older reading has its leakage states measured again and keeps the rest (the release library's leakage came from runs 20261220-213022-2ddf56 to 20261220-213416-6fdd83, each named in `reports/release.md`) |
| imports | no two modules import each other (the grid constants are in `cell/grid.py`, INVx1's leakage op in `report/kit_offset.py`) |

## Changes after the flavours and the faster release were tried

A new user's run of the L and SL flavours and of the faster release run gave twelve repairs, each
with its row in `doc/design_review.rst` (F7 to F18) and the test that covers it.

| change | what a user sees now |
|---|---|
| `equiv` and flavours | a contour of another flavour than `--flavour` is refused; the record holds its flavour and goes to `build/equiv/<corner>/<flavour>/<name>.json` |
| the cache of cell records | its key holds the model card, the OSDI and the ngspice library by content, so a new `bsimcmg.osdi` is measured again; the release stamp holds the ngspice library too |
| inputs | every file a command reads is opened and parsed before its first job (see Commands) |
| bad folders and records | one `utmost-fin:` line naming the file, exit 1, for an `--out` that is a file or takes no file, a garbled record, a contour nested too deeply, `--l-span` outside 0.5 to 3 times the drawn L, a `--name` over 60 characters and a folder given as a library |
| checks that read nothing | `library` of no cell and `leakcheck` of a cut library fail |
| Ctrl-C | ends the run with exit 130 once the analysis under way returns (ngspice cannot be stopped within one); jobs not started never start, and no half-written report is left |
| release summaries | each cell and variant with the run that measured it, beside the runs that wrote the records |
| `scripts/release.sh` | takes its corner and flavour in either case (`tt rvt` is `TT rvt`); `DRY_RUN=1` stops after the configuration check and prints the configuration, corners, folder and summary it would use |
| progress | a first line when the jobs start, with their count by kind, then a line at most every 5% of the expected time with the time left |
| the sliced reference's leakage op | a state held from every written node where the near-rail start and KLU flip it; errors name the variant (`... (sliced)`) |
| an arc case that can fail | DFFHQNx1 with every device long and tapered, in the CI sample (see Cell replacement) |

The measurement version stays at 14. The hold of a settled delay run went from 50 to 20 ps after
version 14 was set, and `tests/test_arcs.py::test_where_a_run_stops_moves_no_value` finds the
same delays and slews for DHLx1 with runs that stop once the output has settled and with runs to
the full window. That does not hold for every edge. ngspice takes its first time step as the
smaller of a hundredth of the stop time and the step we pass (1 ps), divided by ten, so a run that
stops before 100 ps starts on a finer step and follows another step sequence. When the LVT and
SLVT libraries were built again at TT (see The nine libraries), 6 of their delays and slews in LVT
and 7 in SLVT moved against the libraries of the same version built before the change, by at most
1.2%: ICGx2_ASAP7_75t_L's GCLK rise slew at 20 ps and 0.72 fF reads 6.8035 ps where the full
window and the 50 ps hold read 6.7221 ps. ICGx2_ASAP7_75t_R's 100 delays and slews read the same
with either hold, and the other RVT cells were not run both ways. That
case is a listed miss (`test_where_a_run_stops_moves_no_value_of_a_fast_lvt_edge`) and stands in
`signoff/pending` as `project:delay_stop_first_step`, to be mended with the delay windows of the
full tables, which build every library again.

## Changes after the review of the corner landings

A review of the FF and SS landings found ten faults, each repaired with its test and its row in
`doc/design_review.rst` (P1 to P10, and DR26 with P3).

| change | what a user sees now |
|---|---|
| where a library came from | each release build folder records its sources' stamp and its command (`build.json`) when the build starts and ends; summaries take them from there, and a folder of other sources is rebuilt by its own corner's run or refused by another's, naming the folder and both stamps |
| held states checked another way | the second leakage simulation reads each state by an op from the end of its own hold, or by that hold's means where Newton does not converge, and shares no code with the characterisation's hold; the planted fault `biased_hold` is caught |
| a summary describes the build that wrote its library | the library's header lists the cell records it was written from, with their runs, and `release summary` refuses any other set |
| the cache and what a kind measures | the cache key holds the kind, corner, flavour and the measurements the kind needs; a cached record that lacks one is measured again, and a record without its constraints or pulse widths is not written to Liberty |
| records checked against their folder | everything under `--out` is filed by corner and flavour, and a cell, cache or table record of another corner, flavour or kind, or tables without their record, are refused by name before the first job |
| nothing non-finite or garbled in Liberty | the writer and `--carry` refuse a value that is not a finite number, and a delay, slew, capacitance, leakage or pulse width below zero, naming the cell, group and index |
| no file of the user's overwritten | every file goes through one writer with a temporary file of its own name, and a folder as a target is refused |
| the kit leakage note | the note gives 37.17 and 268.3 pW for INVx1 with A low at FF and SS, which our deck reads, and the test follows it |
| signoff's Newton limit | a test holds a delay point and a leakage state of DFFHQNx1 at FF to the same value under `itl1=100` and `itl1=1000` |
| an op that no retry solved | a device op that fails with both solvers runs with its terminals centred on 0 V, and one that still fails names the contour, the slice and its L |
