# fbar_osc

fbar_osc is a 1.9 GHz Pierce oscillator macro in IHP SG13G2 that holds a thin-film bulk acoustic resonator (FBAR) bonded to two pads of the die. It is the local oscillator of a duty-cycled sensor-node receiver, with no PLL or crystal. A 7-bit bank of cap_cmim units pulls the frequency, and the code is found once on the tester by a successive-approximation controller and then fused. The macro runs from 1.08 to 1.32 V over -40 to 85 C.

The design follows resonator-circuit codesign. The critical transconductance of the loop is gm_crit = Rs w^2 C1 C2 (1 + C0/C1 + C0/C2)^2, which is least for C1 = C2. Every trim bit is therefore split equally between the gate node XG and the drain node XD, so the loop stays at that minimum at every code. The amplifier is sized for more than three times gm_crit at the largest code with every loss counted.

```
              VDD
               |
   IREF --> bias_mirror --VBP,VCP--> pierce_amp <-+- XG (pad) --bondwire--+
   EN   -->      |    <------RD------- |  |        |                       |
                 VBN,VBS,VBB       XD XG    trim_bank <-- CODE[6:0]      FBAR
                 |                 |            |                        |
                 +--> lo_buffer <--+-- XD (pad) --bondwire---------------+
                         |
                         LO --> 100 fF of mixer gates
```

## Blocks

| Block | File | Contents |
|---|---|---|
| pierce_amp | circuit/pierce_amp.spice | NMOS M1, cascoded PMOS load with a ground-referred cascode gate, a replica of one load finger for the bias loop, transmission-gate feedback bias, rppd and cap_cmim damping of the 11 GHz loop mode; drawn by layout/pierce_amp.py |
| trim_bank | circuit/trim_bank.spice | fixed cap_cmim per side and seven bits of 2^k units per side, unit switches, weak hold of off plates at VBB, one driver per bit; written by tools/gen_trim_bank.py |
| bias_mirror | circuit/bias_mirror.spice | IREF diode, the loop that sets the amplifier current through the replica, the cascode gate VCP, VBS and VBB from a low-density PMOS line, enable switches |
| lo_buffer | circuit/lo_buffer.spice | AC-coupled NMOS follower held at VBS, inverter with replica-biased PMOS gate and self-biased NMOS gate, LO held low when off |
| fbar_osc | circuit/fbar_osc.spice | top level, connects the blocks and carries the estimated wire loads between them |

The macro's benches simulate pierce_amp and trim_bank as drawn: signoff's extraction of each layout, reduced by tools/reduce_netlist.py (`make pex`) so that the osc transient fits CI. The reduction joins the plates of the units of a bit and joins parallel fingers of one size into one kit instance with m, and keeps every capacitor and wiring capacitance of the extraction. bias_mirror and lo_buffer are simulated as schematics.

The reference sections are doc/pierce_amp.rst (amplifier, bias loop, layout and the gm_crit comparison), doc/trim_bank.rst, doc/lo_buffer.rst, doc/benches.rst, doc/crossings.rst and doc/code_change.rst (settling after a code change while running). doc/design_review.rst holds the review of the plan, and doc/failures/ a note for each design failure met so far.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | enable, CMOS level; low holds the macro off with no bias current and LO low |
| CODE6 to CODE0 | input | trim code from the fuse latch or the trim controller; code 0 is the least capacitance and the highest frequency |
| IREF | input | 20 uA reference current sunk by the macro |
| XG, XD | analog | resonator terminals on the amplifier gate and drain, one bond pad each |
| LO | output | LO drive into 100 fF of mixer gates |

LO cannot be probed on the tester. A 1 pF pad and probe is about 82 ohm at 1.94 GHz, which the buffer cannot drive, and probing XG or XD pulls the frequency by about 5.5 ppm per fF (XD at code 0, from the two-port split of the first circuit on the schematic at tt, failure note on supply pushing). The receiver must therefore place a frequency divider on LO, counted within the 100 fF load, with its output on a test pin, and the tester counts that output during trim.

## Results

Every row is judged by `signoff run` on one configuration in signoff/, over the row's corners and mismatch samples. The corners are tt (1.2 V, 25 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, cap and res wcs) and ff_cold (1.32 V, -40 C, cap and res bcs). A row with mismatch samples runs them at tt unless it names its corners. negative_resistance runs 16 samples at ss_cold and 16 at ss_hot, and trim_monotonic runs 16 samples at tt only. trim_step, trim_range and the other corner rows are not sampled. The project rows trim_step_ss_cold and trim_monotonic_ss_cold run the trim bench's 16 samples at ss_cold.

The rows come from these circuits:

| Rows | Benches | Circuit |
|---|---|---|
| function_typical, startup_time, amplitude_resonator, amplitude_output, supply_current, negative_resistance, spurious_mode_margin, the trim rows, supply_pushing, supply_pushing_esd, circuit_drift, sink_headroom, device_voltage and the disable rows | osc, negres, spur, trim, pushing, drift, headroom, disable | the whole macro, with pierce_amp and trim_bank extracted from their layouts and reduced, bias_mirror and lo_buffer as schematics, and estimated wire loads at the top level |
| buffer_loop_stability, buffer_startup | buffer_loop, buffer_start | lo_buffer alone on its schematic, biased by the schematic of bias_mirror and driven from a model of the drain node |
| bias_loop_stability, bias_startup | bias_loop | bias_mirror's schematic with the extracted and reduced pierce_amp |
| after_trim, model_agreement, phase_noise | model | the real-number model, characterised by simulations of the blocks at the corner; model_agreement sets its frequency against the whole macro on transistors at codes 0, 64 and 127 |
| controller_bench, controller_reset | sar_bench, sar_reset | the controller's RTL in Icarus, against the model in sar_bench |
| controller_setup_slack, controller_hold_slack, controller_routing | sar_flow | the controller as routed by the stock OpenROAD flow, timed by the flow script at its slow and fast corners with a 5% derate |

signoff labels the macro's rows schematic in its tables, because two of the four blocks have no layout. The controller's benches have no corner, and their rows are listed at tt.

The first table holds the rows of the specification, and the second the project's own rows of signoff/fbar_osc.toml.

<!-- results: fbar_osc/spec -->

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 4dd98d8, kept in doc/results/fbar_osc.csv.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| function_typical | at least 0.4 V | 0.9072 V | tt | osc | met |
| startup_time | at most 2 us | 1.302 us | ss_hot | osc | met |
| amplitude_resonator | at least 0.1 V | 0.3167 V | ss_hot | osc | met |
| amplitude_output | at least 0.4 V | 0.7014 V | ss_hot | osc | met |
| supply_current | at most 2.4 mA | 1.462 mA | tt | osc | met |
| negative_resistance | at least 3 | 3.389 | ss_hot, sample 16 of 16 | negres | met |
| spurious_mode_margin | at least 0 ohm | 1.11 ohm | ff_cold | spur | met |
| trim_range | at least 2400 ppm | 2510 ppm | ff_cold | trim | met |
| trim_step | at most 30 ppm | 28.52 ppm | ss_cold | trim | met |
| trim_monotonic | at most 0 | 0 | tt, 16 samples | trim | met |
| after_trim | at most 30 ppm | 12.72 ppm | ss_hot at 25 C and 1.2 V | model | met |
| supply_pushing | at most 50 ppm | 16.17 ppm | ss_cold | pushing | met |
| buffer_loop_stability | at least 45 deg | 66.66 deg | tt | buffer_loop | met |
| buffer_startup | at most 200 ns | 81.84 ns | ss_hot | buffer_start | met |
| model_agreement | at most 15 ppm | 0.4712 ppm | ss_hot | model | met |
| controller_bench | at most 0 | 0 | tt | sar_bench | met |
| controller_reset | at most 0 | 0 | tt | sar_reset | met |
| controller_setup_slack | at least 0 ns | 14.55 ns | tt | sar_flow | met |
| controller_hold_slack | at least 0 ns | 0.129 ns | tt | sar_flow | met |
| controller_routing | at most 0 | 0 | tt | sar_flow | met |
| phase_noise | at most -120 dBc/Hz | -130.6 dBc/Hz | ss_hot | model | met (stretch) |
| circuit_drift | at most 50 ppm | 159.1 ppm | ff_cold | drift | unmet (stretch) |

<!-- end results -->

<!-- results: fbar_osc/project -->

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 4dd98d8, kept in doc/results/fbar_osc.csv.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| sink_headroom | at least 50 mV | 67.11 mV | ss_hot | headroom | met |
| supply_pushing_esd | at most 50 ppm | 28.36 ppm | ss_cold | pushing | met |
| bias_loop_stability | at least 45 deg | 72.51 deg | ff_cold | bias_loop | met |
| bias_startup | at most 200 ns | 143.9 ns | ss_hot | bias_loop | met |
| trim_step_ss_cold | at most 30 ppm | 29.28 ppm | ss_cold, sample 2 of 16 | trim | met |
| trim_monotonic_ss_cold | at most 0 | 0 | ss_cold, 16 samples | trim | met |
| device_voltage | at most 1.5 V | 1.404 V | ff_cold | osc | met |
| enable_device_voltage | at most 1.5 V | 1.422 V | ff_cold | disable | met |
| disable_device_voltage | at most 1.5 V | 1.4 V | ff_cold | disable | met |
| disable_lo_low | at most 10 ns | 2.297 ns | ss_hot | disable | met |
| disable_current | at most 2 uA | 0.07125 uA | ss_hot | disable | met |

<!-- end results -->

In the clean-clone CI run of 4dd98d8, signoff/fbar_osc.toml, signoff/pierce_amp.toml and signoff/trim_bank.toml each end in SIGNOFF PASS, and all five planted faults of signoff/fbar_osc.toml are caught. The stretch row circuit_drift is unmet there. A stretch row is printed and gates nothing, so an unmet stretch row does not stop SIGNOFF PASS.

Frequencies come from the small-signal loop impedance Zc at the operating point, with the motional arm removed and the pads and bondwires in place, never from a transient period. In the same run the trim bench gives 1948.13, 1945.37 and 1943.05 MHz at codes 0, 64 and 127 at tt.

In the osc bench of the same run at tt, the macro starts in 1.04 us from EN at code 127 and counts 194 LO cycles in the last 100 ns, the FBAR mode. It swings 0.333 V zero-to-peak at the resonator (res_amp_v, the smaller of XG and XD, which is XG at tt in the `make plots` run) and 0.907 V peak-to-peak at LO, and reaches 10 ppm of its final frequency 1.14 us after EN. It draws 1.462 mA, which counts the 20.1 uA that the IREF pin sinks. Before the bias sinks were mended it drew 1.414 mA.

The crossings of the corners' ranges were run outside CI with the same extracted blocks (doc/crossings.rst). On the mended bias the headroom, negres, spur, trim, pushing, drift, bias_loop, buffer_loop, buffer_start and disable benches ran at six crossings, fast_hot_high (ff, 85 C, 1.32 V) among them, and every figure held its row's limit there except the stretch row circuit_drift. The osc bench ran at the five crossings of the version before the mended bias, and every osc row held there (start-up at most 1.067 us, resonator amplitude at least 0.296 V, LO swing at least 0.638 V, device voltage at most 1.426 V at fast_passives_slow). It was not run at the crossings on the mended bias, and the model and the controller benches were not run at the crossings.

## Model, controller and trim

model/fbar_osc.sv is a timed real-number SystemVerilog model of the macro (doc/model.rst). It evaluates the benches' network around the two-ports of pierce_amp and trim_bank and the input of lo_buffer, each simulated alone at the corner by tools/model_bench.py through signoff's netlists, and gives the frequency at the operating point, which the rows use, and the running frequency, an estimate solved with the amplifier's large-signal admittance from driven transients of pierce_amp at nine swings. In the clean-clone CI run of 4dd98d8 it agrees with the whole macro on transistors within 0.17 to 0.47 ppm at codes 0, 64 and 127 at the worst code of each corner.

rtl/trim_sar.sv is the successive-approximation trim controller, clocked by the tester at 50 MHz (doc/trim_controller.rst). bench/sar_bench.sv runs it against the model for 41 resonators over -500 to +500 ppm, with the receiver's divide-by-64 test pin and a tester that counts it by reciprocal timing. It checks every step of the sequence, and checks each resonator's final code against the code that the trim threshold gives on the model's running frequency at every code, within the tester's resolution of 1.2 ppm. flow/run.sh takes it through the kit's stock OpenROAD flow. The model's running frequency, on which after_trim trims, is checked on transistors outside CI by `make running`: the whole macro in transient at codes 0 and 127 at tt, ss and ff, 25 C and 1.2 V, with the trapezoidal method's error removed by runs at two steps. There the transistors lay -21.5 to +46.2 ppm from the model's estimate, on the version before the bias sinks were mended (doc/model.rst, section Running frequency on transistors). The production trim is doc/trim_procedure.rst, and doc/datasheet.rst collects the macro's figures, plots and limitations.

## Layouts

pierce_amp and trim_bank are drawn by layout/pierce_amp.py and layout/trim_bank.py and signed off in configurations of kind analog of their own. In the clean-clone CI run of 4dd98d8 both end in SIGNOFF PASS: zero DRC errors, an LVS match and their rows met on the extracted netlists.

| Block | Configuration | Area | Rows on the block alone |
|---|---|---|---|
| pierce_amp | signoff/pierce_amp.toml | 3264 um^2 | amplifier_gm, the gm of M1 in 16 samples at ss_cold and 16 at ss_hot |
| trim_bank | signoff/trim_bank.toml | 57715 um^2 | cap_monotonic and cap_monotonic_corners, the capacitance rising with the code at XG and XD in 8 samples at tt and at every corner |

<!-- results: pierce_amp trim_bank -->

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 4dd98d8, kept in doc/results/pierce_amp.csv and doc/results/trim_bank.csv.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| amplifier_gm | at least 7 mS | 7.826 mS | ss_hot, sample 11 of 16 | amp_gm | met |
| cap_monotonic | at most 0 | 0 | tt, 8 samples | bank_cap | met |
| cap_monotonic_corners | at most 0 | 0 | tt, ss_cold, ss_hot, ff_cold | bank_cap | met |

<!-- end results -->

The layout fault tests/faults/xd_hold_straps_open.patch, which leaves the straps from the XD switches to their weak holds out of the script, is caught by the bank's LVS. trim_bank is drawn from its per-unit form, which tools/gen_trim_bank.py writes with --units from the same table as circuit/trim_bank.spice. The bank's sizes were set against its extraction, whose wiring adds about 150 fF to each side (doc/failures/bank_extracted_load.rst).

## Running

Two commands do everything on a fresh machine of this kind, from the project's root. These tools must be installed:

| Tool | Used by |
|---|---|
| ngspice | every bench |
| KLayout with the klayout Python module | the layouts, DRC |
| Magic and Netgen | signoff's extraction and LVS |
| Icarus Verilog 13 or later | the model, the controller's benches and `make test` (Icarus 12 fails `make test` on the model's break statements) |
| Yosys, and OpenROAD with its flow in $FLOW_HOME | the controller's flow (sar_flow) |
| the IHP SG13G2 kit under $PDK_ROOT | every bench and layout |
| `signoff` | the project's sign-off command |

`make` installs the Python packages of the tests and plots when they are missing.

| Command | What it does |
|---|---|
| `make signoff` | the main job: draws the layouts (`make layout`), extracts and reduces them (`make pex`), then `signoff run` on every configuration in signoff/: the macro's benches at every corner and mismatch sample with its planted faults, and the two drawn blocks with DRC, LVS, their rows and the layout fault |
| `make test` | the tests of the project's own measurement and script code: the waveform measurements (tools/oscmeas.py, tools/settle.py), the integration summary (tools/integration.py), the netlist reduction (tools/reduce_netlist.py), the model and its characterisation (tools/model_bench.py), the tester's count, the plots, the flow's figures, the row tables (tools/results.py) and the controller's reset test |

`make osc CORNER=ss_hot` and the like run one bench at one corner while designing (`make model`, `make sar_reset` and `make sar_flow` among them), `make crossings JOBS=4` runs each block's shortest bench once at the crossings of the ranges as in the recorded run (outside CI, results in doc/crossings.rst), `make plots` runs the benches behind the datasheet's plots and draws them into doc/ with tools/plots.py (outside CI, doc/benches.rst), `make integration JOBS=2` sweeps the pad capacitance and IREF through the AC benches, measures the input pins' capacitance and runs the disable bench at ff, 85 C and 1.32 V, for the datasheet's section Integration (outside CI, summary in build/integration/summary.txt by tools/integration.py), `make code_change` runs the whole macro through an MSB change while it oscillates (outside CI, doc/code_change.rst), `make running JOBS=12` runs the twelve transients of the running-frequency check in parallel (outside CI, about 46 minutes of one thread for each 5 ps run and twice that for each 2.5 ps run), and `make bank` writes circuit/trim_bank.spice from its generator.

`.ci/run` is what CI runs. It stops at once when a tool is missing or iverilog is older than version 13, checks that the generated bank is current, runs `make layout pex` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending. After each configuration's run it copies signoff's spec/values.csv and spec/table.md to build/results/NAME.csv and NAME.md. `make results RUN="the CI run of COMMIT"` then copies build/results/*.csv to doc/results/, where they are committed, and rewrites the row tables of this file and the datasheet from them with tools/results.py. The same tables can be remade from the committed files with `python3 tools/results.py doc/results "$(cat doc/results/run.txt)" README.md doc/datasheet.rst`.

`signoff` is the project's sign-off, and only its last line SIGNOFF PASS is signed off. signoff/pending lists what is still open, with its reason. Five planted faults belong to signoff/fbar_osc.toml. tests/faults/msb_extra_unit.patch writes the unit count of the MSB on XD one too high in the bank's generator, so the drawn and extracted bank gets a 65th unit there, and trim_step catches it. tests/faults/xd_fixed_stale.patch leaves the XD fixed capacitor of the bank at its size from before the bank was set against its extraction, which unbalances C1 and C2 and lowers every frequency by about 670 ppm, and after_trim catches it in the model. tests/faults/sar_short_wait.patch ends the controller's settling count one clock early, and controller_bench catches it. tests/faults/sar_offset_reversed.patch puts the tester's threshold at the target plus half a nominal step, and tests/faults/sar_offset_missing.patch puts it at the target. Neither moves a lane past 30 ppm, and controller_bench catches both through the final-code check.

CI wall time: 76.9 minutes on 8 cores for the whole of `.ci/run` on a clean clone of 4dd98d8, with CI=true and an empty HOME, on a machine that ran a `make plots` run (two threads) beside it for its first half hour. The osc transient took 36 to 38 minutes at each corner there, and the signoff run of signoff/fbar_osc.toml 64 minutes: 39 for its rows and 25 for its five faults, whose sar_bench and after_trim runs each characterise the model with its swing table. The run of 75.5 minutes on 0d72102 was made on an otherwise idle machine (doc/failures/osc_runtime.rst).
