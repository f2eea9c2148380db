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

The reference sections are doc/pierce_amp.rst (amplifier, bias loop, layout and the gm_crit comparison), doc/trim_bank.rst, doc/lo_buffer.rst, doc/benches.rst and doc/crossings.rst. doc/design_review.rst holds the review of the plan, and doc/failures/ a note for each design failure met so far.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | enable, CMOS level; low holds the macro off with no bias current and LO low |
| CODE6 to CODE0 | input | trim code from the fuse latch or the trim controller; code 0 is the least capacitance and the highest frequency |
| IREF | input | 20 uA reference current sunk by the macro |
| XG, XD | analog | resonator terminals on the amplifier gate and drain, one bond pad each |
| LO | output | LO drive into 100 fF of mixer gates |

LO cannot be probed on the tester. A 1 pF pad and probe is about 82 ohm at 1.94 GHz, which the buffer cannot drive, and probing XG or XD pulls the frequency by about 9 ppm per fF. The receiver must therefore place a frequency divider on LO, counted within the 100 fF load, with its output on a test pin, and the tester counts that output during trim.

## Results

All figures are from the schematic with estimated wire loads, before trim_bank was drawn, from the `signoff run signoff/fbar_osc.toml -j 8` of `.ci/run` on a clean clone of this version. Corners are tt (1.2 V, 25 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, cap and res wcs) and ff_cold (1.32 V, -40 C, cap and res bcs).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical | at least 0.4 V | 1.07 V | tt | met |
| startup_time | at most 2 us | 1.33 us | ss_hot | met |
| amplitude_resonator | at least 0.1 V | 0.384 V | ss_hot | met |
| amplitude_output | at least 0.4 V | 0.813 V | ss_hot | met |
| supply_current | at most 2.4 mA | 1.54 mA | tt | met |
| negative_resistance | at least 3.0 | 3.44 | ss_hot, sample 11 of 16 | met |
| spurious_mode_margin | at least 0 ohm | 0.96 ohm | ff_cold | met |
| trim_range | at least 2400 ppm | 2655 ppm | ff_cold | met |
| trim_step | at most 30 ppm | 27.0 ppm | ss_cold | met |
| trim_monotonic | 0 reversals | 0 | every corner, 16 samples each | met |
| supply_pushing | at most 50 ppm | 97.5 ppm | ss_cold | open |
| buffer_loop_stability | at least 45 deg | 67.6 deg | tt | met |
| buffer_startup | at most 200 ns | 72.3 ns | ss_hot | met |
| circuit_drift (stretch) | at most 50 ppm | 144 ppm | ff_cold | open |
| after_trim, model_agreement, phase_noise | | | | model not built |
| controller rows | | | | controller not built |

Frequencies come from the small-signal loop impedance Zc at the operating point, with the motional arm removed and the pads and bondwires in place, never from a transient period. The trim bench gives 1949.3, 1946.4 and 1944.0 MHz at codes 0, 64 and 127 at tt.

At tt the macro starts in 0.97 us from EN at code 127, swings 0.415 V zero-to-peak at the resonator and 1.07 V peak-to-peak at LO, draws 1.54 mA and counts 194 LO cycles in the last 100 ns, the FBAR mode (osc bench, with tools/oscmeas.py). The largest voltage across a watched sg13_lv terminal pair is 1.36 V at ff_cold. One osc transient takes about 14 minutes of one thread with the benches running eight at once, over the plan's 10 minutes (listed in signoff/pending).

## Running

Two commands do everything on a fresh machine of this kind, from the project's root. The tools ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the project's sign-off command, must be installed; `make` installs the Python packages of the tests when they are missing.

| Command | What it does |
|---|---|
| `make layout` | draws the layouts of the drawn blocks into build/gds, which the configurations read (trim_bank today) |
| `make signoff` | the main job: `signoff run signoff/fbar_osc.toml`, every bench at every corner and mismatch sample, and the planted fault |
| `make test` | the tests of the waveform measurement program (tools/oscmeas.py) |

`make osc CORNER=ss_hot` and the like run one bench at one corner while designing, `make crossings JOBS=2` runs each block's shortest bench once at the crossings of the ranges (outside CI, results in doc/crossings.rst), and `make bank` writes circuit/trim_bank.spice from its generator. `.ci/run` is what CI runs: it checks that the generated bank is current, runs `make test` and `make layout`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

`signoff` is the project's sign-off, and only its last line SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: every item that fails stands in signoff/pending with its reason, together with the parts of the specification that are not built yet (the model, the trim controller, its flow, the layouts and three of the four planted faults). The planted fault tests/faults/msb_extra_unit.patch gives the MSB one unit too many on the XD side and is caught by trim_step.

trim_bank is drawn (doc/trim_bank.rst, Layout) and has its own configuration, signoff/trim_bank.toml, with DRC, LVS, the bank's monotonic capacitance on its extracted netlist and the planted layout fault tests/faults/xd_hold_straps_open.patch, caught by LVS. Each unit is a whole cell on a plate of its own. With the extracted bank in the macro, the trim bench gives 2690.6 ppm of range and a largest step of 28.3 ppm at tt, 2611.2 and 27.4 ppm at ff_cold and 2821.6 and 29.8 ppm at ss_cold (`signoff sim signoff/fbar_osc.toml trim --samples 0`, amplifier of main at 94a1ba8); ss_hot, the mismatch samples and the other benches have not been run with it (doc/failures/bank_layout_wiring.rst).

CI wall time: 14.4 minutes on 8 cores for the whole of `.ci/run` on a clean clone, with an empty HOME (measured on the version that introduced these figures).
