# CI time

`.ci/run` is timed on a fresh clone of main with an empty HOME, held to two cores with `taskset -c 0,1`, whenever a bench or a block is added. The limit is 60 minutes, and the aim 25 on a quiet machine. From 3f3dfb3 on, `.ci/run` prints the summed ngspice time of each bench of both sign-off runs (`python -m gleansize run-times`), which tells a slow day from a slow change; the times below were read the same way from the run's folders.

| Commit | Content | Wall time on 2 cores | Largest steps |
|---|---|---|---|
| 65b9fbd | as 7a70456, with rr_opamp held at the low supply (bias mirrors at L = 2 um, 7 class-AB replicas) and the row gbw_low_supply, one more ac run at ss_cold with VDD at 1.425 V; green | 40 min 39 s, with the machine's other cores idle but for file deletions | opamp spec check 1558 s, make test 321 s, bias spec check 220 s, opamp faults 180 s, tables 117 s; ngspice summed: opamp wake 1913 s, ac 573 s, follower 406 s |
| b9cdceb | as 3f3dfb3, with every inner net labelled in the layout's top cell, so that the `open_gm_switch` fault's extraction names what the nodeset sets; green | 47 min 37 s, with the machine's other cores idle; a slower hour than that of 3f3dfb3 (tables 171 s against 149 s, every bench's ngspice time 25 to 40 % longer) | opamp spec check 1704 s, make test 421 s, bias spec check 274 s, opamp faults 223 s, tables 171 s, bias faults 56 s; summed ngspice time of the opamp spec check: wake 2285 s, ac 497 s, follower 341 s, slew 108 s, rej 89 s, swing 58 s (3378 s in all); of the bias spec check: start 311 s, wake 133 s, op 89 s. Every figure of the opamp spec check lies within 0.005 dB, 0.03 % and 0.014 deg of the run of 6e1786c, but pd_current (0.11 % of 0.54 nA at ss_cold) and wake_settling_mc (0.16 % at sample 18, where the band is now centred on the DC point) |
| 3f3dfb3 | as 6e1786c, with the amplifier's benches starting their DC points from the sizing's nodeset at the deck's temperature (reltol 1e-4 in ac, follower and rej) and the wake bench's final value from a DC point of the running follower with a 22 us span; red, because the `open_gm_switch` fault's extraction did not name the inner nets that the nodeset sets, which the next commit labels | 36 min 14 s, with the machine's other cores idle but for a few minutes of light work | opamp spec check 1327 s, make test 374 s, bias spec check 183 s, tables 149 s, opamp faults 91 s (the failing one cut short), bias faults 42 s; summed ngspice time of the opamp spec check: wake 1743 s, ac 412 s, follower 289 s, slew 75 s, rej 64 s, swing 43 s (2627 s against 3475 s at 6e1786c); of the bias spec check: start 199 s, wake 85 s, op 70 s |
| 6e1786c | as 71cc47d, with the ac bench on the follower's loop by double injection (two AC runs at each Vcm) and halved_cc judged on the schematic's phase_margin row at tt | 44 min 36 s; from its 34th minute a second CI run used two other cores, and single-core bench trials ran on up to four more | opamp spec check 1754 s, make test 319 s, opamp faults 207 s, bias spec check 198 s, tables 154 s, bias faults 40 s; summed ngspice time of the opamp spec check: wake 1612 s, ac 1044 s, follower 568 s, rej 132 s, slew 70 s, swing 49 s; of the bias spec check: start 219 s, wake 92 s, op 74 s |
| 2ef4238 | as c294233, with the opamp wake bench's step following the truncation error | 85 min 40 s, on the same slower machine as c294233, with its other cores idle | opamp spec check 3028 s, opamp faults 967 s, make test with the build 454 s, bias spec check 326 s, tables 277 s, bias faults 82 s |
| c294233 | as e981481, with the slew and beta_bias op benches' step following the truncation error, the router's obstacles found by squares, and one build for the tests and CI | 121 min 32 s, on a machine about three times slower than at 331b90b (the tables took 368 s against 115 s), while the run of e981481 below used two other cores from its tenth minute to its end | opamp spec check 4830 s, opamp faults 1141 s, make test with the build 466 s, bias spec check 378 s, tables 368 s, bias faults 101 s |
| e981481 | as 331b90b, with the class-AB control and cascode arrays in blocks; run on the same day and machine as c294233, beside it but for its last 30 minutes | 141 min 1 s | opamp spec check 4747 s, bias spec check 1182 s, opamp faults 1129 s, make test 637 s, bias faults 302 s, tables 291 s |
| 331b90b | as 812e96d, with rr_opamp laid out and signed off on its extracted netlist (ac, follower and wake at 7 corners and 40 samples, rej, slew and swing at 7 corners), the layout check and deleted_ring on rr_opamp, open_gm_switch, and halved_cc judged on phase_margin_mc | 51 min 8 s | opamp spec check 1905 s, opamp faults 359 s, bias spec check 350 s, make test 189 s, tables 115 s, bias faults 107 s |
| 812e96d | as 5c58b9b, with the layout check, the deleted_ring fault, the router in parts, and the MIM array and a beta_bias instance in devtest; rr_opamp still on its schematic | 50 min 10 s, while sign-off runs of the next issue used the machine's other six cores | opamp spec check 2108 s, bias spec check 401 s, make test 152 s, bias faults 108 s, opamp faults 60 s |
| 5c58b9b | as a5cf7c0, with one values reader for both prediction reports and one cases list for both blocks | 44 min 53 s | make test 184 s, tables 149 s |
| 66c96f2 | as a5cf7c0, with the mends of its second reading | 45 min 3 s, while a two-core operating-point run used other cores for a minute | make test 175 s |
| a5cf7c0 | as 4991a3c, with beta_bias sized from the tables, its start-up device sized for 9 uA held on, and rr_opamp sized again for it | 43 min 14 s, with the machine's other cores idle but for the tests of the next commit for 4 minutes | opamp spec check 1596 s, bias spec check 463 s, make test 171 s, tables 160 s, bias faults 124 s, opamp faults 70 s |
| 4991a3c | as 0e000a2, with the prediction solved for every case at once, binary tables with L to 8 um, the search at the architecture's budgets and the tables built once before the tests | 42 min 30 s, while signoff runs of the next issue used the other six cores | opamp spec check 1545 s, bias spec check 481 s, make test 165 s, tables 156 s, bias faults 123 s, opamp faults 67 s |
| 0e000a2 | as 7f3e09b, with one bias-line solve and one table loader for the model and the search | 50 min 51 s | opamp spec check 1653 s, tests 742 s, bias spec check 438 s, bias faults 113 s, opamp faults 71 s |
| 7f3e09b | as 76a944b, with rr_opamp sized from its specification | 52 min 7 s; a sizing trial ran on the other cores for the last four minutes | |
| 76a944b | as 1660a28, with the rr_opamp prediction at every corner, Vcm and low-supply crossing, device tables of 18 VDS and 7 VSB points, and the halved_cc fault | 58 min 40 s, slowed by other work | bias spec check 2238 s, opamp spec check 556 s, tests 477 s, opamp faults 94 s |
| e1e9afa | as ebb2ad1, with rr_opamp sized, netlisted and held to every row on the schematic (ac, follower and wake at 7 corners and 40 samples, rej, slew and swing at 7 corners) | 24 min 35 s | opamp spec check 628 s, bias spec check 489 s, tests 184 s (they build the tables), bias faults 142 s |
| ebb2ad1 | as 137e108, with the device tables built from source and their tests | 13 min 57 s | bias spec check 510 s, bias faults 133 s, tests 114 s, characterisation 41 s |
| 137e108 | as 094afbe, with the start and wake benches (14 and 7 more runs) and the startup_stuck fault | 9 min 38 s | bias spec check 446 s, bias faults 102 s, tests 8 s |
| ac7ce9b | as 6f745b5, with the device test cell devtest as the second cell of the bias configuration, and tests that no longer run the kit's DRC deck | 6 min 48 s | bias spec check 318 s, bias faults 61 s, tests 7 s |
| 6f745b5 | as 19ab8d2, with mos refusing a diffusion out of its taps' reach | 8 min 34 s | bias spec check 392 s, bias faults 69 s, tests 16 s |
| 19ab8d2 | beta_bias with the op bench and the startup_dead fault; rr_opamp configuration without a schematic | 8 min 28 s | bias spec check 396 s (7 corners and 40 samples), bias faults 68 s, tests 13 s |

The run was `HOME=$(mktemp -d) CI=true /usr/bin/time -f "wall %e s" taskset -c 0,1 bash .ci/run` in a clone beside a copy of the shared folder. During the runs of 137e108 and ebb2ad1 other work ran on the machine's other cores and, unpinned, at times on the same two. During the run of 76a944b a design search on the other cores filled the machine's memory until the kernel ended it, and the bias spec check took 4.6 times its earlier time, so that run's time is no measure of CI.

## Where the time goes

On the extracted rr_opamp of e981481, one run of each bench at ff_cold, timed with ngspice alone on one core while another CI run used two other cores, took: ac 30 s, follower 23 s, wake 123 s, rej 39 s, slew 150 s, swing 13 s. In the ac run, loading the netlist takes about 4 s and each Vcm step about 9 s, of which the DC point, found by gmin stepping, takes 7 s and the sweep of 401 points 1 s. The architecture's first remedy, ac, follower and wake in one deck, would save two loads of 4 s for each of the 47 runs, and would make the `halved_cc` and `open_gm_switch` faults, which simulate only the bench of their row, run the follower and the wake-up as well. It was not done.

On 2026-12-26 the ac bench of db8b24f on the extracted rr_opamp at ff_cold, ngspice alone on one core in the kit's compatibility mode, spent about 2 s loading the netlist, 0.7 s in each `alterparam` and `reset`, 0.6 s in each AC sweep and about 2.2 s in each of its six DC points, which gmin stepping found; without the compatibility mode the load alone took 20 s, because the kit's devices are subcircuits and their expansion grows faster than the count of instances (250, 500 and 1000 of the amplifier's 1112 took 1.4, 2.6 and 11.4 s). With the nodeset of the sizing at the nearest temperature (README, section Prediction) and reltol at 1e-4 in the ac, follower and rej benches, one run of each at ff_cold on the extracted netlist, four runs at a time on four idle cores beside two CI runs, took: ac 8.6 s against 21.4 s before, follower 6.8 against 11.8 s, rej 6.8 against 18.2 s, and the wake bench 31.3 against 39.7 s; the ac runs at ff_hot, ss_cold and ss_hot took 7.7, 17.0 and 13.8 s, and none of these runs fell back to gmin stepping. The wake bench's 22 us span saves less than its length suggests, because the transient's steps are short only near the release, and its DC point of the running follower adds one. A first nodeset of tt alone left two to three DC points of each bench at ff_cold to gmin stepping (ac 12.5 s).

The ac bench that closes the follower runs two AC analyses at each Vcm, each with its own DC point, where the bench of 71cc47d ran one. On the extracted rr_opamp at ff_cold, with ngspice alone on one core in the kit's compatibility mode (`ngbehavior=hsa`, as sign-off runs it) and the machine's other cores idle but for a CI run on two, the new bench took 22.5 s and the bench of 71cc47d 14.0 and 17.5 s in two runs, back to back on 2026-12-26: 5 to 8.5 s more a run, or 7 to 12 minutes more of one core over the 47 runs of the ac bench in a sign-off run (7 corners and 40 samples) and the 40 of the `halved_cc` fault.

The slew bench at 7 corners, the beta_bias op bench at 47 runs and the opamp wake bench at 47 runs held their time step to a fixed ceiling (10, 20 and 20 ns) over spans of 42, 200 and 40 us. They now let the step follow the truncation error at trtol = 1 under a ceiling of 200, 500 and 200 ns, the wake bench also at reltol = 1e-4. Each was compared with a run at a finer fixed step, on the extracted netlists of e981481 with `signoff sim` and ngspice alone:

| Bench | Corner | Figure | Fixed step | Old bench | New bench | Time of one run, old and new |
|---|---|---|---|---|---|---|
| opamp slew | ff_cold | rise, fall (V/us) | 0.6163, 1.6958 (5 ns) | 0.6167, 1.6852 | 0.6194, 1.6739 | 150 s, 28 s |
| opamp slew | ss_cold | rise, fall (V/us) | 0.3362, 0.6240 (5 ns) | 0.3363, 0.6240 | 0.3359, 0.6223 | |
| opamp slew | ff_hot | rise, fall (V/us) | 0.9514, 11.461 (5 ns) | 0.9520, 10.856 | 0.9476, 11.514 | |
| opamp wake | ff_cold | settling at Vcm 0.2, 0.75, 1.3 V (us) | 3.958, 3.359, 3.757 (10 ns) | 4.022, 3.378, 3.762 | 3.953, 3.379, 3.770 | 123 s, 59 s |
| opamp wake | ss_cold | settling at Vcm 0.2, 0.75, 1.3 V (us) | 5.960, 5.601, 6.769 (10 ns) | 5.990, 5.598, 6.769 | 5.964, 5.616, 6.792 | |
| bias op | ff_hot | iref (uA), idd (uA), ipd (nA) | 1.400373, 3.9377, 12.00357 (20 ns) | the same | the same | 37 s, 3.2 s |

The new slew bench lies within 1.3 % of the 5 ns run at the three corners; the old one read the slew rate of the 63 ns fall at ff_hot 5.3 % low. The new wake bench lies within 0.7 % of the 10 ns run. At trtol = 1 alone, with the default reltol of 1e-3, the wake bench failed its own test at a 50 or 100 ns ceiling: it read a 1.4 mV bump as outside the 1.5 mV band, because the truncation error is held relative to the 1 V signal. The same change at trtol = 1, with or without reltol = 1e-4, fails the beta_bias start bench's tests (2.53 us where its stand-in enters the band at 2.60 us, or the last entry into the band), so the start bench keeps its steps. The bias wake bench passed its tests at trtol = 1 and reltol = 1e-4 and keeps its steps too, for a saving of about 20 s a run over 7 runs.

`gleansize layout rr_opamp` spent 77 of its 187 s (under the profiler) testing every device shape against every pin for the router's obstacles. Pins are now sorted into squares of 10 um first; the three layouts are the same as before on every layer (KLayout XOR, texts compared), and the layout takes 81 s. CI draws it four times: once in the build and once for each of the three faults of the amplifier. The make test fixture now builds the project itself and copies that build, so the build after the tests finds every stage done.
