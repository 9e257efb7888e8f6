# ILLUX

ILLUX is the optical downlink receiver front end of a wearable or implanted medical chip, on SKY130 with 1.8 V
devices. An 850 nm transcutaneous link lights a photodiode die bonded to the signal pad, and ILLUX turns its
current into a differential voltage for the chip's limiting stage at 200 Mb/s. A dummy pad with a dark dummy
photodiode sits beside the signal pad, so both inputs of the pseudo-differential shunt-feedback TIA carry the
same pad, ESD and switch capacitance, and supply or substrate disturbances appear as common mode. A
resistively loaded pair makes the output fully differential, and a DC-balance loop steers a correction current
between the two inputs until the output averages to zero. A production tester can measure the transimpedance
without light: after an unlock frame on TDI, the test mux injects a chopped copy of the bench's IBIAS into the
signal input and routes OUTP to the test pad.

```
 PD  --pad--+--ESD pair--+--[inject T-switch]--+--TIA half A--+          +-- OUTP --> 100 fF
            |            |                     |              +--buffer--+
 PDD --pad--+--ESD pair--+--[twin T-switch]----+--TIA half B--+          +-- OUTN --> 100 fF
                         |                     |                              |
                         +--<-- steering pair <-- dc_loop (integrator) <------+ OUTP-OUTN
   IBIAS --> bias (constant-gm core, start-up, READY, IBIAS copies) --> every block
   TCK TDI TMODE --> controller --> test_mux (IBIAS copy, chopper, follower, T-switch) --> TEST (5 pF)
   EN --> bias, TIA headers, dc_loop, test_mux          rail_clamp between VDD and VSS
```

## Ports

| Port | Kind | Use |
|---|---|---|
| PD | analog in | Photodiode anode, photocurrent flows into the pad |
| PDD | analog in | Dummy pad with the dark dummy photodiode |
| OUTP, OUTN | analog out | Differential output into the next stage's 100 fF, common mode near VDD - 0.2 V |
| TEST | analog out | Test pad, 5 pF tester load |
| EN | digital in | 1 is active, 0 is power-down |
| IBIAS | analog in | 20 uA from the bench |
| TCK, TDI, TMODE | digital in | Tester clock (20 MHz), data and test-mode enable |
| VDD, VSS | supply | 1.62 to 1.98 V |

The block ports and bias lines are in [doc/blocks.rst](doc/blocks.rst).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone (commit 9e0c017, "Name the power-down
current's pin, give the wake-up and late-offset rows their benches' alignment of pattern and enable, withdraw
the LOOP-mode levels, and rename the leakage row for the open test switches"), which ran
`signoff run signoff/illux.toml` and `signoff run signoff/input_core.toml`, both ending SIGNOFF PASS. The input
core is simulated from its extracted layout and every other block from its schematic. The model rows compare
the real-number model with those transistors, and the controller rows come from Icarus and the OpenROAD flow.
Figures are the worst over the five corners (tt, ss and ff at 1.62 and 1.98 V, -20 and 85 C) unless a corner
is named.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Differential transimpedance at 10 MHz | at least 74 dBOhm | 78.0 dBOhm | ff_cold |
| Bandwidth (-3 dB) | at least 150 MHz | 434 MHz | ss_hot |
| Input noise current, 1 to 150 MHz | at most 120 nA | 84.4 nA | ff_hot |
| Wake-up time from zero offset, 10 uA p-p on 30 uA, at the wake bench's alignment of pattern and enable | at most 3 us | 1.12 us | ss_cold |
| Offset from 3.0 to 3.6 us, 3 sigma of 20 samples | within 10 mV | -6.2 mV | ff_hot |
| Power-down current from VDD, routed controller included | at most 5 uA | 0.35 uA | ff_hot |
| Active supply current | at most 3.2 mA | 1.91 mA | tt, 60 uA p-p |
| Test path against the optical path, after K | within 1 dB | -0.43 dB | ss_cold |
| Leakage of the open test switches into PD (stretch) | at most 200 pA | 11.3 pA | ff, 85 C |
| Input admittance mismatch of the channel, 100 MHz to 1 GHz | at most 1 % | 0.08 % | ff_hot |
| Input admittance mismatch of the drawn core alone | at most 1 % | 0.09 % | tt |
| Test switches closed outside test mode | 0 | 0 | every corner |
| Break-before-make gap | at least 1 ns | 50.3 ns | ff_hot |
| Eye opening at tt, 10 and 60 uA p-p | at least 50 % | 169 % | 60 uA p-p |
| Eye opening at every corner | at least 50 % | 142 % | ff_cold, 60 uA p-p |
| TIA phase margin | at least 45 deg | 67.6 deg | ss_cold |
| DC-loop phase margin, dark and at 30 uA | at least 60 deg | 67.5 deg | ff_hot, 30 uA |
| Bias start-up | at most 1 us | 0.48 us | ss_cold |
| Model against transistors, transimpedance at 10 MHz | within 0.5 dB | 0.154 dB | ss_cold |
| Controller bench and reset test failures | 0 | 0 | Icarus |
| Controller routing and antenna violations | 0 | 0 | OpenROAD |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 17.46 and 0.121 ns | OpenROAD |
| Wake-up time from zero offset, 60 uA p-p, at the wake bench's alignment of pattern and enable (project row) | at most 3 us | 1.73 us | ss_cold |
| Late offset at 60 uA p-p, 3 sigma of 5 samples, at the wake bench's alignment of pattern and enable (project row) | within 10 mV | 3.6 mV | ss_cold |
| Late offset after 0.3 us of power-down, 3 sigma of 5 samples, at the rewake bench's alignment of pattern and enable (project row) | within 10 mV | -3.2 mV | ss_cold |
| Transimpedance with 30 uA of light less dark (project row) | within 0.2 dB | 0.17 dB | ff_hot |
| OUTP against OUTN at 10 MHz (project row) | -0.38 to +0.02 dB | -0.27 dB | ss_cold |
| Supply rejection, dark and at 30 uA (project row) | at most 10 uA/V | 4.5 uA/V | ff_cold, dark |
| Supply rejection, 3 sigma of 20 samples at tt (project row) | at most 10 uA/V | 4.0 uA/V | tt |
| PD above VDD in lit power-down (project row) | at most 100 mV | 54 mV | ss_hot |
| IBIAS pin against VDD in power-down (project row) | at most 0 mV | -136 mV | ss_hot |
| Operating-point margins, headers, bleeds, sinks, buffer tails (project rows) | at least 0 mV | 74.7, 89.2, 102, 91.1 mV | ff_hot, ss_cold, ff_hot, ss_cold |
| Steering pair and tail margins, dark and at 30 uA (project rows) | at least 0 mV | 91.3 and 62.2 mV | ff_hot dark, ss_hot 30 uA |
| Loop sinks MBS1, MBS2, M8 and MTS (project row) | at least 0 mV | 123 mV | ss_hot |
| Model against transistors, 100 kHz to 300 MHz (project row) | within 1 dB | 0.46 dB | ff_cold |
| Peak gate-oxide voltage, 500 V HBM on PD, PDD and TEST (project row) | at most 4 V | 3.42, 3.41, 3.57 V | ss_cold, +500 V to VSS |
| Peak ESD diode current per um of perimeter (project row) | at most 10 mA/um | 6.74 mA/um | ss_cold, -500 V to VSS |

The eye opening is measured against the ideal swing of 74 dBOhm, so a figure above 100 % shows gain beyond
the specification's minimum. The zap rows run at ss_cold, with +500 V to VSS for the oxide and both
polarities to VSS for the diodes, which bind them over all 60 cases (the design notes give every case). The
drawn input core is clean in DRC (KLayout and Magic) and matches its schematic in LVS, with the kit's plain
ESD diodes on both sides (see [doc/layout.rst](doc/layout.rst)). Every row is met. The parts not built yet
(the fast zap edge and the path resistance computed from the drawn cuts, the straps sized for the op bench's
current, the model's single-ended and test-path rows, the datasheet's PRBS15 table and LOOP-mode levels, the
received-power indicator and the second channel) stand in [signoff/pending](signoff/pending). The three
planted circuit and logic faults (the dummy pad's ESD pair left out, one buffer load at half its length, and
the chopper clocked on both edges of TCK) were caught in that run by pad_symmetry, output_balance and
logic_bench, and the layout fault (the input device comb drawn narrow on one side) by core_symmetry. The run
took 22 min 34 s on eight cores and 8,283 s of CPU (user and system time of the whole `.ci/run`, from
`/usr/bin/time`), within the plan's 25 minutes and 10,000 s. The design notes give each bench's share.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the figures at tt and at the worst
corner, the ESD levels, the test mode and the production tester's procedure.

## Test path ratio

The test path's transimpedance at 10 MHz is the test pad's 10 MHz fundamental over the injected fundamental,
(2/pi) x 20 uA. It is held to the optical path's transimpedance at 10 MHz after a fixed ratio

    K = -7.66 dB

taken once from the tt schematic (testpath bench: 71.88 dBOhm through the test pad, 79.54 dBOhm optical,
dark photodiodes in place) and never recomputed at another corner. The testpath deck carries the same
constant.

## Getting started

The project needs the SKY130 kit under `PDK_ROOT`, xschem, Magic, ngspice with XSPICE and d_cosim, Icarus
Verilog, the OpenROAD flow scripts under `FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with NumPy
and pytest, and `signoff`, the project's sign-off command, which runs KLayout and
netgen for the drawn input core. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Run the channel passing the PRBS7 pattern at tt, which prints its eye opening and supply current:

    make pattern

Run the tests of the measurement scripts and the stimulus generator:

    make test

Both install the Python packages they import. `make all` builds every netlist, the drawn input core and its
extracted netlist, the controller for d_cosim, the stimulus, and the controller routed by the OpenROAD flow
with its gates as a SPICE subcircuit for the powerdown bench (`make flow`, about two minutes).
`signoff run signoff/illux.toml` runs every bench at every corner, and `signoff run signoff/input_core.toml` checks the drawn core alone (DRC, LVS,
extraction and its balance bench). `.ci/run` does all of this from a clean clone.

Two more targets stay out of CI. `make crossed` runs the short benches once at eleven crossings of process,
supply, temperature and passives that the locked corners leave out, from `signoff/crossed/illux_crossed.toml`,
and prints a table of verdicts. `make picture` draws `doc/input_core_layout.png` from the built layout, and
`make plots` runs the benches behind the datasheet's curves and draws them into doc/.
`make model-prbs` fits the real-number model at tt, ss_hot and ff_cold and runs one PRBS15 period through
it (see the model section of `doc/design_notes.rst`).

`make logic MODEL_PARAMS=path` runs the controller's bench around the channel model and its reset test in
Icarus, and prints their failures and false unlocks. The path names the model's parameter file, which the
model bench writes into its run folder. The logic bench of `signoff/illux.toml` fits the model at tt itself
before it runs them.

## Repository

| Folder | Contents |
|---|---|
| sch/ | xschem leaf cells: input_core, buffer, dc_loop, test_mux, bias, rail_clamp |
| layout/ | Magic Tcl script that draws the input core |
| spice/ | hand-written channel above the leaves, and the controller's d_cosim wrapper |
| rtl/ | test controller in SystemVerilog |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints |
| model/ | real-number SystemVerilog model of the channel, its fit from block simulations and its benches |
| tb/ | the controller's self-checking bench around the channel model, its reset test and their runner |
| benches/ | ngspice decks, one per bench, and the bench photodiode and fixture in benches/lib/ |
| scripts/ | measurement scripts of the benches, the leakage, zap and flow bench commands, the gate-netlist converter and the datasheet plots |
| stim/ | PRBS7 stimulus generator |
| tests/ | tests of the scripts, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the channel and of the drawn core, the locked limits, the pending list, and the crossed corners in signoff/crossed/ |
| doc/ | datasheet and its curves, block interfaces, layout of the input core, design review and design notes |
