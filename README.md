# gleansize

gleansize sizes micropower analog blocks for SKY130 (sky130A from `$PDK_ROOT`) and carries them through netlist, layout and sign-off. From a specification it sizes a circuit with the equations of the reference thesis, writes the netlist from jinja2 templates, draws the layout with its own klayout.db primitives and router, and hands both to sign-off. Two blocks prove it: `beta_bias`, a self-biased weak-inversion reference with start-up and power-down, and `rr_opamp`, a 1.5 V rail-to-rail class-AB amplifier that `beta_bias` wakes.

## Set-up and use

On a fresh machine two commands do everything:

| Command | What it does |
|---|---|
| `make` | creates `.venv` with the pinned packages of `requirements.txt`, builds the device tables, every circuit description, netlist and layout from source under `build/`, and runs `signoff run` on `signoff/bias.toml` and `signoff/opamp.toml` |
| `make test` | the tests (pytest); a run that collects no test fails |
| `make bench` | a benchmark on one core, not a test: the prediction against the ngspice `ac` bench on the schematic, written to `doc/reports/prediction_speed.md` |

Each stage depends on its own sources, so `make` reruns only the stages that a change touches: a sizing module reruns its cell's sizing, netlist and layout, a netlist template every netlist, a layout module every layout, and the characterisation deck the tables and their report.

`.ci/run` builds the tables first (`make tables`), then runs `make test` and `make`, which both find them built, and prints the time of each step. The tests of the Makefile build the whole project (`make build`) before they copy it, so the `make` after them finds every stage done and runs sign-off. `doc/reports/prediction_speed.md` holds the last `make bench`.

`make views-commit` copies the built netlists to `views/`. The committed copies there are compared with fresh builds by sign-off, and `make` never writes them.

The packages come from PyPI at the versions in `requirements.txt` (numpy, scipy, pandas, jinja2, klayout, pytest). Each stage can be run alone:

| Stage | Command | Reads | Writes |
|---|---|---|---|
| characterise | `python -m gleansize characterise` | the corners of `signoff/opamp.limits.toml` | `build/tables/CORNER/DEVICE.csv.gz` and its binary copy `DEVICE.npz` |
| table report | `python -m gleansize tables-report` | tables | `build/reports/device_tables.md` |
| size | `python -m gleansize size specs/beta_bias.toml` | specification, tables | `build/sizing/beta_bias.json` |
| size | `python -m gleansize size specs/rr_opamp.toml` | specification, tables, `build/sizing/beta_bias.json` | `build/sizing/rr_opamp.json`, `build/reports/rr_opamp_sizing.md` |
| netlist | `python -m gleansize netlist beta_bias` | sizing | `build/netlists/beta_bias.spice` |
| layout | `python -m gleansize layout beta_bias` | sizing, `gleansize/floorplans/beta_bias.py` | `build/gds/beta_bias.gds` |
| layout check | `python -m gleansize layout-check beta_bias --out FILE` | sizing, GDS | its lines on the terminal, and `FILE` when every group passes |

## Device tables

`gleansize characterise` runs ngspice once for each device type (`nfet_01v8_lvt`, `pfet_01v8_lvt`) at each of the seven corners, in a process pool with one run folder each under `build/tables/runs/` and one thread for each run. Each run holds one device for each L of 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6 and 8 um and sweeps VGS from 0 to 1.5 V in 10 mV steps at VDS of 0.005, 0.01, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 1 and 1.4 V and VSB of 0 to 1.2 V in 0.2 V steps. The VDS points lie 25 mV apart up to 0.2 V, because the output devices sit at 0.125 to 0.2 V, and reach down to 5 mV, because rr_opamp's floating current source and its mirror-side upper cascode run in triode with 10 to 90 mV across them. VSB reaches past the 0.9 V of the input pairs' sources at the edges of the common-mode range. An ngspice error, a missing vector or a sweep with a gap stops the stage with the corner, the device and, where it is known, the L.

Every quantity is a magnitude, so one table serves both device types:

| Column | Unit | Content |
|---|---|---|
| `l`, `vds`, `vsb`, `vgs` | um, V | the grid point |
| `id`, `gm`, `gds`, `gmb` | A or S per um of W | drain current and conductances |
| `cgg`, `cgs`, `cgd` | F per um of W | gate capacitances |
| `cdb`, `csb` | F per um of W | capbd and capbs of a finger without diffusion area or perimeter (ad, as, pd and ps of 0), which leaves the gate-edge sidewall only |
| `vth`, `vdsat` | V | threshold and saturation voltage of one finger |
| `junction_area_drain`, `junction_area_source` | F per um2 | junction capacitance of diffusion area at the drain's and the source's reverse bias |
| `junction_perimeter_drain`, `junction_perimeter_source` | F per um | the same for sidewall, without the gate edge |

The junction coefficients come from two more 5 um fingers beside the L = 1 um device, on its drain, gate and bulk. One has ad and as of 10 um2 and pd and ps of 0, the other ad and as of 0 and pd and ps of W plus 10 um, because BSIM4 counts the gate edge in pd. Their capbd and capbs less those of the plain finger, divided by 10 um2 or 10 um, are the coefficients, which repeat over L and VGS. A finger with drawn diffusion then has a drain capacitance of `cdb` W + ad `junction_area_drain` + (pd - W) `junction_perimeter_drain`, and the same holds for the source. The tests hold this to 2 % against an ngspice operating point of a finger with ad of 1.45 um2 and pd of 10.58 um at tt, where both devices agree within 0.05 %.

Each device of the tables is W = 10 um drawn as two 5 um fingers, not one 10 um finger. The kit bins its models on the width of each instance, and the layout draws fingers of at most 5 um, which the extractor lists one by one. A single 10 um PMOS runs about 20 % weaker at the same bias than two 5 um fingers. For the same reason the netlist writes one instance for each finger.

The CSV files are the tables of record. In the same job, the stage reads each one back, refuses it if it is damaged, and writes its binary copy (numpy `.npz`) beside it with the grid axes and three digests: of the CSV file, of the model library's section for the corner's process with every file it includes, and of the deck that the present code writes for the table. A job deletes both copies before its run, so a run that fails leaves no table. `lookup.load` reads the binary copy and refuses, each by name, a missing CSV or binary, a binary it cannot read, an axis that is not the characterisation's grid, and a digest that does not match; the sizing and the tests then read the same tables, which CI builds once.

`gleansize.lookup` gives, for a device, corner, L, VDS and VSB, the density (A per square), VGS, gm/ID, gm/gds and gmb/gm, and gm, gds, Cgg, Cgs, Cgd, Cgb, Cdb and Csb per um of W and the saturation voltage at a requested gm/ID (`at_gm_id`), density (`at_density`) or |VGS| (`at_vgs`). The first two search the sweep from the peak of gm/ID up, and `at_vgs` takes any VGS of the sweep, so it also serves a device that is nearly off. Cgb is Cgg less Cgs and Cgd, held at zero or above. `lookup.junction` gives the four junction coefficients at a VDS and VSB. The look-up interpolates with scipy and refuses a request outside the table's range. It also refuses a table with a column missing, a value that is not a finite number, a gap in its grid, or a junction coefficient that differs between the L and VGS points of one VDS and VSB.

`gleansize.stacks` checks each headroom stack of the class-AB output and the input pairs at every corner and at VDD of 1.5 and 1.425 V, and `gleansize.equations` holds the sizing equations of the reference thesis. `doc/reports/device_tables.md` is written by `python -m gleansize tables-report --out doc/reports/device_tables.md`, and CI fails when the committed copy differs from a fresh one.

## beta_bias

`beta_bias` is a beta multiplier: the NMOS diode MN1 and the K-times wider MN2 over the resistor R1, the PMOS mirror MP1 to MP3, outputs ISNK (MN3) and ISRC (MP3), a start-up device MNS gated by a sense branch, and power-down switches. `python -m gleansize size specs/beta_bias.toml` sizes it from the tables (`gleansize/sizing/beta_bias.py`, with `beta_bias_model.py`):

1. The loop is solved from the tables at every corner (`beta_bias_model.reference`): for a branch current I, MP1's diode sets the PMOS gate line, R carries I, MN2 takes I at its own VDS and VSB, and the running point is where MN1's current, at the gate that MN2 sets, equals what MP2 gives it at MN1's drain voltage. The loop's other rest, at zero current, lies outside the searched range of 0.02 to 10 uA. The amplifier's prediction calls the same solver for its beta_bias instance.
2. The resistor is the value that gives the specification's Iref at tt, found by regula falsi on its logarithm, drawn to the 5 nm grid.
3. The start-up device is one 5 um finger, as wide as the tables' own, and the longest L of the tables at which it draws the specification's current from VDD while it is held on (9 uA, design review R11) over 0.9 at every corner and at ss_cold and ff_hot at 1.425 V, so that the prediction report's 10 % tolerance cannot hide the startup_stuck fault. The held-on state is solved by Newton's method with MNS's gate at VDD, as the fault ties it. The committed device is 5 um by 6 um; the startup_stuck fault of `signoff run signoff/bias.toml` of 2026-12-26 put its held-on current at 15.2 to 24.5 uA over the seven corners, within 1.3 % of the prediction. A narrower finger is binned apart by the kit: a 0.66 um by 0.5 um device, sized from the tables in an earlier trial of the same day, drew 12.5 uA at ss_cold held on in the extracted op bench, against 14.5 uA predicted.
4. K stays the specification's. Over K of 4 to 16 the tables give the same spread of Iref over the corners (2.01 to 2.02 from ss_cold to ff_hot) and the same held-on current within 7 %, so nothing in the tables decides it; the offset of the pair, which a larger K lowers, is not in them.

The sizing predicts ISNK and the current from VDD of the op bench (ISNK and ISRC held at 0.75 V) at every corner and both crossings, and the current from VDD with the start-up device held on. The pull-up stack of the sense branch (three 20 um devices, past the tables' L) is left out of the current from VDD, which the extracted op bench puts 1.1 to 2.3 % above the prediction. `doc/reports/beta_bias_prediction.md` compares the prediction with the extracted netlist's op bench at every corner, with a tolerance of 10 %, written by `python -m gleansize bias-prediction-report --values build/signoff/bias/spec/values.csv --source "..." --out doc/reports/beta_bias_prediction.md` after `signoff run signoff/bias.toml`.

## rr_opamp

`rr_opamp` is the whole amplifier of the architecture: complementary input pairs (the PMOS pair in deep weak inversion, its well at VDD, the NMOS pair at the PMOS pair's gm/ID), a current switch on each tail whose 1:1 mirror hands the tail to the other pair, a folded-cascode summing circuit, a floating current source and a floating class-AB control with their replica stacks, the output pair, Cc of `cap_mim_m3_1` split over the two cascode sources, the bias network fed by one `beta_bias` instance, and power-down switches on every gate line. The cascode gates and the gm-control references are each a diode and a `res_xhigh_po` drop, so the sources keep IB R of headroom, which is PTAT and follows beta_bias's R. Its layout is drawn from `gleansize/floorplans/rr_opamp.py`, whose rows `doc/rr_opamp_floorplan.md` explains, and `signoff/opamp.toml` judges it: DRC, LVS, extraction and every bench on the extracted netlist.

### Sizing

`python -m gleansize size specs/rr_opamp.toml` sizes the amplifier from its specification and the device tables. Only the topology and the unit geometry of a finger (5 um wide, L of 0.5 um in the class-AB control, 1 um in the gm-control reference diodes, and the power-down switches' own) are constants of the code; the bias mirrors take the specification's L.

1. Cc is the least whole number of MIM units that holds Cc >= 0.22 CL.
2. The tail is the whole number of mirror units that gives the least GBW aim with the PMOS pair alone at ss_cold with the high capacitor corner, from the pair's gm/ID at its specified density and beta_bias's unit current there. Where the output pair of that tail misses a limit at the fast corners (step 5), the tail steps down, at most to the tail of the GBW limit. A specification whose GBW limit needs more supply current than its limit allows is refused here.
3. The PMOS pair is sized to its specified density, and the NMOS pair to the PMOS pair's gm/ID at its own lone-pair density.
4. The summing current is the least that holds the thesis's cascode rule, 1.2 to 1.5 times the lone-pair tail, and the summing devices, the control and its replicas start at their specified densities and lengths.
5. The output pair's fingers come from a grid of 2 to 24 NMOS fingers and 1 to 8 times as many PMOS fingers, each pair predicted at every Vcm at ff_hot and at 1.3 V at ff_cold; the pair with the largest least margin of DC gain, phase margin and supply current is taken. The NMOS fingers set Iq together with the PMOS's, and their ratio sets which output device is short of VDS at the edges of the common-mode range.
6. The references put the upper cascode's source at half the output PMOS's VSG and each gm-control switch where its pair leaves the tail its saturation voltage.

From this first cut, the search (`gleansize/sizing/rr_opamp_design.py`) moves the variables on which the least margin depends, one step of 25 % or one table L at a time (the sinks also by one unit, and with the tail they keep within the cascode rule), then any variable, then pairs of the best steps. A margin is the distance of a figure from its limit over the distance from the limit to its aim (GBW 1.3 MHz, GBW ratio 1.35, phase margin 62 deg, DC gain 83 dB), so that the search maximises the least margin until every aim holds or no step raises it by 0.01. The search follows the architecture's section "Prediction cost":

- The deciding cases are every Vcm at ss_cold, tt and ff_hot, so that every candidate has its GBW ratio and its largest GBW. The first pass spends at most 200 candidate designs.
- The whole prediction of the design follows. A case at 1.5 V that it finds below the deciding cases' least margin joins them, and a later round of at most 50 candidates starts from the design, at most twice.
- The 1.425 V crossings are predicted with every candidate but do not decide. Among the candidates within 0.1 of the best least margin, the one with the best least margin at the crossings is taken.
- All candidates of a step are predicted in one call, each starting its DC points from those of the design they step from.

The searched design is then held at the low supply (`rr_opamp_design.hold_low_supply`), and the whole prediction and the refusal judge the held design:

- The bias mirrors, the tails among them, take the specification's bias L of 2 um, where the search has the least L of the gain path, so that a tail keeps its current as its VDS falls at the top of the common-mode range and at 1.425 V.
- The class-AB control replicas take the density at which a diode has the VGS of the control transistor with gp - gn across it at 1.425 V and ss_cold, the least VDS that the control sees; the side that loses more at that VDS sets their count.

Both follow the search because the search judges the open loop, whose phase margin reads high: with both in the first cut, the search spent the phase margin that they give on GBW, and the follower's phase margin on the schematic fell where it had held.

The devices of `rr_opamp.ARRAYS` (both input pairs, the tail switch, the tail and gm-control mirrors, the summing sources and cascodes, each half of the class-AB control with its replica, the output PMOS and the reference diodes) are drawn as arrays of one-finger units, and the sizing predicts each of their fingers with the diffusion of such a unit, as the netlist gives it. The order of each array comes from `place.arrange`, with as many rows as keep a row within 90 um. Each side of Cc keeps a third of its units at least, because the network and the schematic parted where one side held a single unit, and no group exceeds 200 fingers. Every sizing starts from the first cut, so that a rebuild gives the design of a clean build, which the committed views hold.

The output pair that this search finds has many more PMOS than NMOS fingers (36 and 6 in the committed design), so that the output PMOS runs at low density with 0.2 V across it at Vcm = 1.3 V. The two translinear loops then ask for different quiescent currents, and the NMOS half of the class-AB control carries almost nothing (MNCTL 45 nA of the right branch's 2.45 uA at ff_hot and Vcm = 0.2 V in the prediction, and 40 nA of 2.20 uA in an ngspice operating point of the schematic of an earlier design with the same output pair). The PMOS loop alone sets Iq, and the NMOS output's least current is not held. With one alpha for both outputs, no output pair on the grid reaches the DC gain limit at ff_hot and Vcm = 1.3 V. The design review's findings of the sizing (S1) give the figures; `tests/test_rr_opamp_sizing.py` holds the case as a listed miss.

`tests/test_rr_opamp_sizing.py` also sizes other specifications from `tests/cases/`: a load of 5 pF, which gives another design whose predictions hold every limit; a supply limit of 40 uA with a least GBW of 0.8 MHz, whose held design is refused 1.8 uA over the supply limit, and a least GBW of 1.5 MHz within 60 uA, whose held design is refused 0.2 MHz under it at ss_cold (both listed misses); and a least GBW of 10 MHz, which is refused with the supply current that it needs.

### Prediction

The sizing predicts every figure at each corner of the specification, at each Vcm of the benches (0.2, 0.75 and 1.3 V) with OUT held at Vcm as in the ac bench, and at ss_cold and ff_hot at the supply's low end of 1.425 V.

1. `rr_opamp_model.solve` finds the DC point of every case of a call at once: every corner, Vcm and, in the search, every candidate. beta_bias runs where both sides of its NMOS diode agree; this loop is solved by regula falsi on its branch current for each distinct corner and supply, once a run. The rest of the amplifier is solved by Newton's method (`gleansize.dc_solver`) on the current balance of every net, with the input difference as one more unknown that balances OUT, as the bench's feedback does. Each Newton step looks up every device of every case in one call of `gleansize.array_model`, which gathers the table points around each query and interpolates as `gleansize.lookup` does (monotone cubic across VSB and VDS, linear in VGS). Each net moves at most 0.1 V a step and the input difference 10 mV. Under the tables' least VDS of 5 mV a device's current falls in proportion to VDS, and under zero VDS it conducts backwards with its drain as the source. A case whose DC point leaves the tables with a conducting device, or does not settle in 200 steps, holds its fault in place of figures; the other cases keep theirs, a fault at 1.5 V is refused and one at 1.425 V is reported.
2. `gleansize.small_signal` builds the linear network of every device with a terminal on the signal path (the tails and the gm-control mirrors, fu1, fu2, fl1, fl2, the gate line `mirror` of the upper sources, the floating source, the output gates and OUT), each device with its own gm, gmb, gds and capacitances and the junctions of its fingers' drawn diffusion, Cc and the load, and solves it from 0.1 Hz to 1 GHz for the DC gain, GBW, phase margin and gain margin of a loop gain. The network has two ports, the loop's input and OUT, and its inner nodes are eliminated into the ports' admittance matrix. In the follower's loop, which the ac bench measures, INP is AC ground and the feedback wire is broken between INN and OUT, so that OUT carries the gates of INN's devices, and the loop gain follows from the admittance matrix by Tian's formula, as in the bench (`small_signal.broken_loop`). The open loop is driven at INP with INN at AC ground, as the ac bench measured it before it closed the follower. Each case's inner network is diagonalised once, so that the admittance at the 401 frequencies is a sum over its poles; a case whose loop gain departs from a direct solve by more than one part in a million at the sweep's ends and middle is solved directly at every frequency. The GBW ratio is the largest over the least GBW of the three Vcm, and the supply current is every channel current from VDD.
3. The mirror pole (gm of an upper source over the capacitance of `mirror`) and the cascode-node pole (gm of each cascode over the capacitance of its source, without Cc) are compared with five times the largest GBW of the corner, and p2 of the two-stage formula gm_out Cc / (C1 CL + Cc (C1 + CL)) with 2.2 times that GBW, where CL holds the gates of INN's devices in the follower's loop. These rules are reported, because the phase margin of the network is what the sizing holds.
4. The headroom stacks of `gleansize.stacks` hold at every corner and at both supplies, and each output device must stay in saturation at its own VDS at the edge of the range, at 1.5 V.

The search and its refusal still judge the open loop (`rr_opamp_design.LOOP`), which reads the phase margin higher than the follower's loop. From the first cut, the search on the follower's loop is refused after one step, at 68.4 uA at ff_hot and Vcm = 0.2 V, because the follower's loop of the first cut is predicted 2 to 11.5 deg under its open loop and no single step or pair of steps then holds the phase margin and the supply current together. The committed design is therefore still the one sized on the open loop, and the report "rr_opamp prediction against the schematic" gives its follower's loop against the ac bench.

A figure that misses its limit at 1.5 V (GBW of 1 MHz, a GBW ratio of 1.6, phase margin of 55 deg, DC gain of 80 dB, supply current of 60 uA) is refused with the check, the corner, the Vcm and the shortfall. Every figure at 1.425 V and every missed aim is reported. `doc/reports/rr_opamp_sizing.md` lists the design, the sizing steps, every figure, every miss, the pole rules, every device of the signal path in triode and every stack.

The netlist gives every finger the drain and source area and perimeter (ad, as, pd and ps) of the diffusion that the layout draws for it: a member of a matched group as a one-finger unit, any other device as one device of all its fingers (`layout.devices.device_diffusion`).

`doc/reports/rr_opamp_prediction.md` compares gain, GBW and phase margin at every corner, Vcm and crossing with the ac bench on the schematic. The tolerances are 3 dB, 5 % and 5 deg. It is written by

    signoff sim signoff/opamp.toml ac --schematic --samples 0
    signoff sim signoff/opamp.crossings.toml ac --schematic --samples 0 \
        --corner ss_cold_1v425,ff_hot_1v425,ss_cold_low_passives,ss_hot_low_passives,ff_cold_high_passives,ff_hot_high_passives
    python -m gleansize prediction-report --values build/signoff/opamp.sim.ac/spec/values.csv \
        --values build/signoff/opamp.crossings.sim.ac/spec/values.csv --source "..." --out doc/reports/rr_opamp_prediction.md

With `--extracted build/signoff/opamp/spec/values.csv --extracted-source "..."` after `signoff run signoff/opamp.toml`, the report also compares the prediction with the extracted netlist's ac bench at the seven corners, once as the sizing made it and once with the wiring capacitance of every signal net of that extraction added to the network. `python -m gleansize wiring rr_opamp` writes these capacitances from sign-off's extracted netlist to `gleansize/floorplans/rr_opamp_wiring.csv`, pair by pair, with every net off the signal path standing for AC ground. The sizing itself predicts without them. `doc/reports/rr_opamp_extraction.md` gives the extracted figures against the schematic's and where the phase margin goes.

`signoff/opamp.toml` adds one row of the project's own to the locked ones, `gbw_low_supply`: GBW at ss_cold with VDD at 1.425 V on the extracted netlist, because the locked rows judge GBW at 1.5 V alone. `signoff/opamp.crossings.toml` adds the crossings that CI does not run as corners, for `signoff sim` only. The fault `halved_cc` of `signoff/opamp.toml` halves Cc in the circuit description after the sizing's checks, so the netlist and the layout both carry it, and must fail a phase-margin row. On the follower's loop both phase-margin rows miss after extraction without the fault, so a fault judged on them would be caught by nothing; until one of them passes, the fault is judged on the phase_margin row of the schematic at tt (`signoff sim signoff/opamp.toml ac --schematic --corner tt --samples 0`), which the design meets at 64.9 to 66.2 deg (`signoff sim` of 2026-12-27) and the fault's netlist misses at 8.2 to 19.5 deg (the faults check of `signoff run signoff/opamp.toml` of the same day). The fault `open_gm_switch` leaves out the via1 cuts on the drain of the NMOS gm-control switch in the layout alone and must fail the gbw_ratio row; in the same faults check it gave 1.84 to 1.91 at the seven corners.

The ac bench measures the loop gain of the unity-gain follower as it is used, with CL on OUT and OUT wired to INN, so that OUT carries the gates of the inverting input's devices. The feedback wire holds a voltage source and, on its OUT side, a current source, and at each Vcm one AC run injects the voltage and a second the current (Tian's form of Middlebrook's double injection). With Tv = -v(OUT) / v(INN) from the first and Ti = i(OUT side) / i(INN side) from the second, the loop gain is (Tv Ti - 1) / (Tv + Ti + 2). The DC gain is the loop gain at 0.1 Hz, GBW its unity-gain frequency and the phase margin 180 deg plus its phase there. Until 71cc47d the bench broke the loop with a 1 GH inductor and grounded INN through 1 F, so that OUT carried CL alone and the phase margin read high: 62.2 to 63.9 deg at tt after extraction, where the follower's loop has 53.0 to 58.8 deg (design review, fourth round, F6).

| Bench | Deck | Prints |
|---|---|---|
| ac | `benches/opamp_ac.sp` | `gain_db`, `gbw_mhz`, `pm_deg` at Vcm of 0.2, 0.75 and 1.3 V, `gbw_ratio` once |
| follower | `benches/opamp_follower.sp` | `idd_ua` at each Vcm, `vos_mv` at 0.75 V, `ipd_na` |
| wake | `benches/opamp_wake.sp` | `t_settle_us` at each Vcm |
| rej | `benches/opamp_rej.sp` | `cmrr_db` at each Vcm, `psrr_db` from VDD and from VSS |
| slew | `benches/opamp_slew.sp` | `sr_vus` rising and falling |
| swing | `benches/opamp_swing.sp` | `rail_gap_mv` to VDD and to VSS |

The ac, follower, wake and rej benches include `build/nodesets/rr_opamp.spice`, which `python -m gleansize nodeset rr_opamp` writes from the sizing: a `.nodeset` of every inner net of the amplifier from the prediction at the typical process, at each of its temperatures (tt_cold, tt and tt_hot) and each Vcm, chosen in the deck by the nearest temperature and Vcm, and of OUT at Vcm. A deck knows its temperature and not its process; numparam does not know `temper`, so each deck's control section sets the parameter `nodeset_temperature` from its `.temp` (`$temp`) before its first reset. ngspice takes the nodeset as a first guess and releases it, so each DC point starts near its solution instead of gmin stepping from nothing, and falls back to gmin stepping where Newton's method does not settle from it. A net that the prediction holds at a rail at some case or Vcm is left out (nmir at 0.2 V, where the NMOS pair is off: a first guess of 0 V there held ngspice to gmin stepping), and so are beta_bias's inner nets, because the schematic names them inside XBIAS and the extraction flat, and a .nodeset of a net that does not exist is an error. These benches run at reltol 1e-4: from a first guess near the solution Newton's method stops within reltol of it, which at the default 1e-3 left vrefp 0.4 mV off at tt_hot and Vcm = 0.2 V, 1 % in the PMOS tail's current. `tests/test_nodeset.py` runs the ac bench on the extracted netlist at ss_cold and ff_hot with and without the nodeset and holds every figure within 0.01 dB, 0.1 % and 0.05 deg, and with OUT's first guess at the ground rail it must find the same figures or print none.

The wake bench takes OUT's final value from a DC point of the running follower (PD low) at the same corner and Vcm, and its transient ends at 22 us, so that it holds a settling time a little over the row's 20 us. OUT settles at the last time it lies outside 1.5 mV of that value. A follower whose OUT ends more than 20 mV from Vcm prints no figure (second review, case 1); one whose OUT is still outside the band at the span's end prints the span's settling time, 20.995 us, as a lower bound over the limit (design review, fourth round, F5).

The tests run every amplifier bench on a behavioural stand-in (`tests/cases/rr_opamp_macromodel.sp`) with known figures. The ac bench also runs on a linear two-stage stand-in whose inverting input carries 10 pF (`tests/cases/rr_opamp_two_stage.sp`). Its phase margin lies within 0.01 deg of the stand-in's loop computed from its two nodes with the 10 pF on OUT, while a copy of the bench with the open loop of 71cc47d (`tests/faults/grounded_inn.patch`, a deliberate test bug) reads 9.5 deg more; without the 10 pF the two benches agree within 0.01 deg. On the extracted amplifier at tt and Vcm = 0.75 V, a test holds the bench's phase margin within 3 deg of the margin that the follower's overshoot on a 20 mV step implies for a two-pole loop (`tests/cases/opamp_step.toml` and its deck, for `signoff sim` only); it misses and is listed in `tests/misses.md`.

The device test cell `devtest` is built the same way from `specs/devtest.toml`. It holds the primitive variants that no block uses yet (both MOS types from the least legal size up to 20 um long, 5 um fingers and five fingers, two resistors, a matched row of each type in its guard ring, a matched array of each type whose three members have odd unit counts, in two rows for the NMOS and three for the PMOS, and four 10 um by 10 um MIM units in two halves of two), each device on nets of its own but for the halves' shared bottom plate and the shared source of each array's members. It also holds one `beta_bias` instance (XBIAS) on VDD, VSS and the nets `bias_pd`, `bias_isnk` and `bias_isrc`, which are not ports of devtest, so that sign-off judges a cell that holds another block before the amplifier's layout exists. Its netlist therefore holds the `beta_bias` subcircuit ahead of its own, and its sizing, netlist and layout are rebuilt whenever those of `beta_bias` are. Sign-off's LVS extracts the flattened layout, so the instance is compared device by device inside devtest, with its subcircuit taken from the netlist. The MIM units are drawn in the form planned for the amplifier's Cc: one array of two rows on one met3 bottom plate, the halves in a checkerboard, each top plate taken through via3 and via2 down to a met2 pin outside the array, where the router lands in met2. The bottom plate is a capacitor's net p and the top plate its net n, and the netlist writes n first, because Magic's extraction, and so LVS, takes the top plate as the first terminal (c0 of the kit's model). A chip puts p on the net of lower impedance (OUT for Cc), because the bottom plate carries the larger parasitic to the substrate. It is the second cell of `signoff/bias.toml`, so its DRC and LVS come from `signoff run`, and no bench measures it. It is not a view.

## Layout

Each block is drawn by `gleansize/layout/blocks.py` from its circuit description and its floorplan in `gleansize/floorplans/`, which lists the rows from the bottom up (matched groups and lone devices from left to right) and the side of the cell where each port leaves. A matched group is drawn by `gleansize/layout/place.py` as one-finger units in the order that its description gives, inside one closed guard ring. The order holds one letter a unit, with `D` for a dummy, and may hold several rows, bottom first, separated by `/` (`DABBAD/DBAABD`). Every row has the same length and a dummy at each end, and each member's letters over all rows add up to its finger count, which `circuit.check` enforces. A single row is drawn with the dummies strapped up and down to the ring. The rows of an array stand a whole number of tracks apart, with a routing channel between two rows that holds a track for each gate and drain net of both rows, one for the rail where an interior dummy needs it, and two spare. One implant and one lvtn cover the array, except that a PMOS array has its psdm row by row to keep it 0.11 um off the poly contacts (licon.9), and the ntap ring's n-well covers it all. The dummies at the ends of a row are strapped sideways to the ring's side bands, and an interior dummy is shorted in one met1 plate that the router takes to the rail. Neighbouring units whose sources share a net (an input pair's tail, a mirror's rail) have their source bars joined in one strap, so the router sees one pin for the run instead of one for each unit.

Magic's latch-up rules (LU.2, LU.3) ask every diffusion to lie within 15 um of a tap contact, and the ring alone no longer reaches the middle rows of a tall array (the amplifier's `pair_p` has ten rows of 5 um units at a pitch of 9.6 um). The array then gets tap strips across it, each in the middle of a channel, halfway between the gate line of the row below and the source line of the row above. A strip is a tap band as wide as the ring's (0.34 um) with a row of licon cuts and li over it, and it runs over both side bands, so the ring and its strips form one tap shape. Its implant (nsdm in a PMOS array, psdm in an NMOS array) spans the ring's inside and meets the ring's implant at both ends, and an NMOS array's nsdm leaves it out. A strip has no met1, so every met1 track of the channel stays free for the router and the channel keeps its height, and the rows stay where they were. Strips are added from the bottom up while some diffusion lies more than 14 um (the 15 um reach less a micron of margin) from the centre line of every band and strip, each in the highest channel that still reaches the lowest such diffusion. An array that the ring reaches, every single row among them, is drawn without a strip. A unit too tall for the bands to reach its middle is refused.

| Array of rr_opamp | Rows | Strips |
|---|---|---|
| `pair_p` | 10 | 3 |
| `switch_p` | 5 | 1 |
| every other | 1 to 3 | none |

`place.arrange(counts, rows)` gives an order in which the members' centroids coincide exactly on the grid of unit and row pitch. Cells are paired about the centre of the array and the pairs are dealt out in turn, row by row in alternate directions, so the members interleave. Odd counts, and arrays without a centre cell, are solved near the centre by a search over split pairs, each pair's two cells going to two different members or to a member and an interior dummy. The search tries the fewest interior dummies first. It is exhaustive over the 40 pairs of cells nearest the centre, up to six split pairs and a centroid up to half a pitch off the centre, it stops after 1,000,000 steps, and it raises an error when nothing is found.

| Members' units | Rows | Order |
|---|---|---|
| A 2, B 2 | 1 | `DABBAD` |
| A 9, B 9 | 1 | `DABABABBAADBBABABABAD` |
| A 9, B 9 | 2 | `DABABABBABAD/DABABDBDABAD` |
| A 28, B 28, C 11 | 3 | `DDABCABABABCABABABCABABAD/DBABACBABACBCBCABABCABABD/DABABACBABABACBABABACBADD` |
| A 4, B 7 | 1 | `DBABABBBABABD` |
| A 4, B 7 | 2 | refused: only with every unit in one row |

`place.cluster(order)` regroups such an order into blocks of each member: a row and its mirror row about the array's middle become one row of blocks and that row reversed, and a middle row becomes a palindrome of blocks around its one member of odd count, so the centroids still coincide exactly. The amplifier draws its class-AB control and cascode arrays so, because their interleaved units spread the output gates' wiring over the whole array (`doc/reports/rr_opamp_extraction.md`).

Every net is wired by the project's own router (`gleansize/layout/route.py`), a maze router on a grid of 0.48 um tracks with met1 running horizontally, met2 vertically and via1 at each bend, which rips up and reroutes a net that blocks another. Its parts are the track grid with its obstacles, pin access and costs (`tracks.py`), the path search with the rip-up loop (`search.py`) and the drawn shapes (`shapes.py`). A pin is a met1 box of a device, a met2 box where a MIM plate comes down through its via stack, or the port piece of an instance. Ports leave on met2 at the cell edge that the floorplan names.

Each port is drawn as a pin with its label on the wire that the router runs to the cell's edge, and every inner net gets a label, without a pin, at the middle of its first routed wire, so that an extraction that cannot be matched to the schematic, as under a layout fault, still names the nets that the benches' nodeset and probes use (section Prediction above); before these labels the ac runs of the `open_gm_switch` fault failed on the nodeset.

An entry of a description's `instances` is drawn as a child cell. `blocks.py` draws the named block from its own circuit description and floorplan into the parent's layout, once for each cell, and the floorplan places it like any other item. The child's router runs every port to the child's edge, and these port pieces are the instance's pins, each on the parent net that stands at the port's place in the instance's `nets`. The child keeps its own labels. Every met1 and met2 shape of the child is an obstacle of the parent's router on no net, so the parent never joins the child's inner wiring, but the port pieces carry the instance's nets. A parent net can cross the child where the child has no metal on that layer. The child's tracks lie on whole pitches of its own origin and the floorplan moves every item by whole tracks, so the port pieces lie on the parent's tracks, and a piece that does not is refused. A description whose instance names a cell without a built description, or gives it another number of nets than the cell has ports, is refused.

The layout check (`gleansize/layout/check.py`) runs in `make` after each drawn block and fails the build when a group fails. It takes the groups from the circuit description and finds them in the GDS by geometry alone, never by a label. A gate is poly over diffusion inside the group's implant with the group's unit length and width, and a group's ring is the inside of a tap loop that encloses exactly as many such gates as the group's order has units. The inside of a tap polygon with at least one hole is its outer contour with the holes filled, so a ring and its strips are one loop. A tap shape without a hole encloses nothing, and a gap in a band opens the part of the inside that it faces, up to the strip or band on either side, so the gates there fall outside. The gates are sorted into rows by their height, bottom first, and each row from the left, and a gate belongs to the member whose letter stands at its place in the order, so the check measures where the units are drawn and leaves their wiring to LVS.

| Finding | Printed |
|---|---|
| no tap loop encloses the group's gates, or the loop has a gap | `guard ring open: GROUP (no closed ring encloses its N gates)` |
| a closed loop encloses only some of the gates | `guard ring open: GROUP (a closed ring encloses K of its N gates)` |
| the gates stand in more or fewer rows than the order has, or a row holds another number of gates | `row mismatch: GROUP (its gates stand in R rows, its order has S)` or `(row K holds N gates, its order M)` |
| two members' gate centroids more than 5 nm apart | `centroid offset: GROUP A and B are D nm apart, over 5 nm` |
| a missing or unreadable GDS or circuit description, an order with a letter that names no member, or fewer gates of the group's size than its order names | an error, and the check fails |

Each group prints one line with its ring and its greatest centroid offset. `make check-layout` runs the check on the GDS as it stands (`CHECKED` names the cells, by default every drawn one), which is how the `deleted_ring` fault of `signoff/bias.toml` and `signoff/opamp.toml` is judged.

## Tools the project needs

Besides Python 3.11 the flow uses ngspice 45, KLayout, Magic 8.3 and netgen, and the sign-off command `signoff`, which judges what the project builds: DRC with the kit's KLayout deck and Magic's rules, LVS, RC extraction, the benches in `benches/` at every corner and over mismatch, and the committed views. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

## Benches

Each bench is a plain ngspice deck that sign-off runs at every corner on the extracted netlist. The start and wake benches also hold a reference instance with its supply up from the start and its NMOS gate line set to 0.45 V, so that it runs whatever its start-up branch does. They print no figure unless the final ISNK is within 5 % of that reference's, so a reference that never starts cannot pass as settled.

| Bench | Deck | Prints | Stimulus |
|---|---|---|---|
| op | `benches/bias_op.sp` | `iref_ua`, `idd_ua`, `ipd_na` | supply ramp with PD high, PD released at 20 us, ISNK and ISRC held at 0.75 V; ISNK and VDD current at 80 to 100 us, VDD current in power-down at 180 to 200 us |
| start | `benches/bias_start.sp` | `t_start_us` | VDD from 0 to {vdd} in {ramp} from all nodes at zero, PD low; time from VDD reaching 1.35 V to ISNK within 5 % of its value over the last 50 us, 0 if already there |
| wake | `benches/bias_wake.sp` | `t_wake_us` | supply up with PD high, PD falls at 50 us in 10 ns; time from the edge's midpoint to ISNK within 5 % of its value at 130 to 150 us |

The tests run the start and wake benches on a stand-in cell with known waveforms (`tests/cases/beta_bias_standin.sp`). `signoff/bias.crossings.toml` adds the crossings that CI does not run as corners, for `signoff sim` only.

## Layout of the repository

| Path | Content |
|---|---|
| `gleansize/` | the package |
| `specs/` | embedded specifications |
| `benches/` | ngspice decks for sign-off and `signoff sim` |
| `signoff/` | configurations, the locked limits files and `pending` |
| `views/` | committed netlists, each naming its generator in its first line |
| `doc/` | design review table, CI time and reports |
| `tests/` | pytest; `cases/` for inputs the project writes, `fixtures/` for files from elsewhere, `faults/` for planted bugs, `misses.md` for listed misses |
