# ILLUX optical receiver front end

ILLUX receives a 200 Mb/s optical downlink for a wearable or implanted medical chip. An 850 nm
transcutaneous link lights a photodiode die bonded to the signal pad PD, and ILLUX turns its current into a
differential voltage on OUTP and OUTN for your limiting stage. It is built on SKY130 with 1.8 V devices and
runs from 1.62 to 1.98 V over -20 to 85 C.

The photocurrent enters a pseudo-differential shunt-feedback TIA. Its second half sits behind the dummy pad
PDD, which carries an identical pad, ESD pair and test switch and a dark dummy photodiode, so both inputs see
the same capacitance and a supply or substrate disturbance appears as common mode. A resistively loaded NMOS
pair makes the output fully differential. A DC-balance loop senses OUTP - OUTN and steers a correction current
of up to 3 x IBIAS (60 uA) between the two inputs until the output averages to zero, which cancels the average
photocurrent and the offset. Its low-pass corner sits near 400 kHz. A constant-gm bias cell sets the amplifier
currents against the kit's high-resistance poly, so every gain holds over process and temperature, and the
currents that must not move (the loop's range and the test current) are copies of IBIAS.

A production tester can measure the transimpedance without light. After an unlock frame on TDI, the test mux
injects a copy of IBIAS, chopped at 10 MHz, into the signal input and routes OUTP to the TEST pad through a
follower. The tester reads the 10 MHz fundamental on TEST and applies the fixed ratio K given below.

```
 PD  --pad--+--ESD pair--+--[inject T-switch]--+--TIA half A--+          +-- OUTP
            |            |                     |              +--buffer--+
 PDD --pad--+--ESD pair--+--[twin T-switch]----+--TIA half B--+          +-- OUTN
                         |                     |                              |
                         +--<-- steering pair <-- DC-balance loop <-----------+
   IBIAS --> bias cell (start-up, READY, IBIAS copies) --> every block
   TCK TDI TMODE --> test controller --> test mux (chopped IBIAS copy, follower) --> TEST
   EN --> every block                    rail clamp between VDD and VSS
```

## Pins

| Pin | Kind | Description |
|---|---|---|
| PD | analog in | Photodiode anode. The photocurrent flows into the pad, the cathode goes to VDD |
| PDD | analog in | Dummy pad. Bond an identical photodiode die, kept dark, with its cathode at VDD |
| OUTP, OUTN | analog out | Differential output, common mode near VDD - 0.2 V. Current into PD makes OUTP - OUTN positive |
| TEST | analog out | Test pad, open outside test mode |
| EN | digital in | 1 is active, 0 is power-down |
| IBIAS | analog in | 20 uA reference current into the chip's diode-connected NMOS |
| TCK | digital in | Tester clock, 20 MHz |
| TDI | digital in | Tester data, shifted on the rising edge of TCK |
| TMODE | digital in | Test-mode enable. Hold it low in the application |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS | | 20 | | uA |
| IBIAS source compliance, with EN high and low | 1.5 | | | V |
| Average photocurrent | 0 | | 30 | uA |
| Signal photocurrent, PRBS at 200 Mb/s | 10 | | 60 | uA p-p |
| Load on OUTP and on OUTN | | 100 | | fF |
| Load on TEST | | 5 | | pF |
| TCK in test mode | | 20 | | MHz |

The photodiode that the figures assume is the P+/N-well detector die with Rj 70 kOhm, Cj 35 fF, Rs 72 Ohm,
Cp 13 fF and a transit-time pole at 3.98 GHz, bonded by 1 nH to each pad.

## Electrical characteristics

Every figure in this section comes from one run of `.ci/run` on a clean clone at commit 9e0c017, which ran
`signoff run signoff/illux.toml` and `signoff run signoff/input_core.toml`, both ending SIGNOFF PASS. In that
run the input core is simulated from its extracted layout (capacitance only) and every other block from its
schematic, which the Source column calls core extracted, unless it says otherwise. Typical is the tt corner
(1.80 V, 27 C). Worst is the worst of the five corners: tt, ss at 1.62 V with high resistance and capacitance
at -20 and 85 C, and ff at 1.98 V with low resistance and capacitance at -20 and 85 C.

| Characteristic | Condition | Limit | Typical | Worst | Worst at | Source |
|---|---|---|---|---|---|---|
| Differential transimpedance | 10 MHz, photodiode and pads in place | at least 74 dBOhm | 79.4 dBOhm | 78.0 dBOhm | ff_cold | core extracted |
| Transimpedance shift under light | 30 uA of average light against dark, 10 MHz | within 0.2 dB | 0.14 dB | 0.17 dB | ff_hot | core extracted |
| Output balance | OUTP against OUTN, 10 MHz, dark | -0.38 to +0.02 dB | -0.18 dB | -0.27 dB | ss_cold | core extracted |
| Bandwidth (-3 dB) | photodiode, pads, 100 fF loads | at least 150 MHz | 526 MHz | 434 MHz | ss_hot | core extracted |
| Input noise current | 1 to 150 MHz, by .noise | at most 120 nA rms | 73.1 nA | 84.4 nA | ff_hot | core extracted |
| Wake-up time | PRBS7, 10 uA p-p on 30 uA, from zero offset, at the wake bench's alignment of pattern and enable | at most 3 us | 0.87 us | 1.12 us | ss_cold | core extracted |
| Wake-up time | PRBS7, 60 uA p-p on 30 uA, from zero offset, at the wake bench's alignment of pattern and enable | at most 3 us | 1.37 us | 1.73 us | ss_cold | core extracted |
| Late offset | PRBS7, 60 uA p-p, 3 us after enable on, 3 sigma of 5 samples, at the wake bench's alignment of pattern and enable | within 10 mV | | 3.6 mV | ss_cold | core extracted, ss_hot and ss_cold only |
| Late offset after a short power-down | PRBS7, 60 uA p-p, 3 us after EN returns from 0.3 us low in a lit burst, 3 sigma of 5 samples, at the rewake bench's alignment of pattern and enable | within 10 mV | | -3.2 mV | ss_cold | core extracted, ss_cold only |
| Offset from 3.0 to 3.6 us | 30 uA steady, 3 sigma of 20 samples | within 10 mV | -4.4 to 4.6 mV | -6.2 mV | ff_hot | core extracted |
| Power-down current | EN low, dark and with 30 uA, VDD pin | at most 5 uA | 3.2 nA | 0.35 uA | ff_hot | core extracted, controller as routed gates |
| PD above VDD in power-down | 30 uA of light | at most 100 mV | 43 mV | 54 mV | ss_hot | core extracted |
| IBIAS pin against VDD in power-down | bench source of 20 uA | at most 0 mV | -441 mV | -136 mV | ss_hot | core extracted |
| Active supply current | PRBS7, 10 and 60 uA p-p on 30 uA | at most 3.2 mA at tt | 1.91 mA | | | core extracted |
| Test path after K | 10 MHz, 5 pF on TEST, dark photodiodes | within 1 dB | -0.01 dB | -0.43 dB | ss_cold | core extracted |
| Leakage of the open test switches into PD (stretch) | 85 C | at most 200 pA | 2.2 pA | 11.3 pA | ff, 85 C | core extracted |
| Input capacitance mismatch | PD against PDD, 100 MHz to 1 GHz | at most 1 % | 0.08 % | 0.08 % | ff_hot | core extracted |
| Input admittance mismatch of the drawn core alone | 100 MHz to 1 GHz | at most 1 % | 0.09 % | 0.09 % | tt | extracted, tt, ss_cold and ff_hot only |
| Test switches closed outside test mode | power-up, enable, tester traffic with TMODE low | 0 | 0 | 0 | | core extracted |
| Break-before-make gap | every mode change | at least 1 ns | 50.4 ns | 50.3 ns | ff_hot | core extracted |
| Eye opening | PRBS7 at 200 Mb/s, 10 and 60 uA p-p on 30 uA | at least 50 % | 169 % | 142 % | ff_cold, 60 uA p-p | core extracted |
| TIA phase margin | each half | at least 45 deg | 70.7 deg | 67.6 deg | ss_cold | core extracted |
| DC-balance loop phase margin | dark and at 30 uA | at least 60 deg | 68.6 deg | 67.5 deg | ff_hot, 30 uA | core extracted |
| Bias start-up | after EN and after a 100 us supply ramp | at most 1 us | 0.42 us | 0.48 us | ss_cold | schematic |
| Supply rejection | 100 kHz to 100 MHz, dark and at 30 uA | at most 10 uA/V | 3.6 uA/V | 4.5 uA/V | ff_cold, dark | core extracted |
| Supply rejection, mismatch | dark, 3 sigma of 20 samples at tt | at most 10 uA/V | 4.0 uA/V | | | core extracted |
| Model against transistors | transimpedance at 10 MHz | within 0.5 dB | 0.104 dB | 0.154 dB | ss_cold | model and core extracted |
| Model against transistors over the band | 100 kHz to 300 MHz | within 1 dB | 0.44 dB | 0.46 dB | ff_cold | model and core extracted |
| Controller bench failures | Icarus, around the model | 0 | 0 | | | model and RTL |
| Controller routing violations | OpenROAD, sky130hd | 0 | 0 | | | routed gates |
| Controller setup slack | slow and fast Liberty, 5 % derate, TCK 20 MHz | at least 0 | 17.46 ns | | | routed gates |
| Controller hold slack | slow and fast Liberty, 5 % derate | at least 0 | 0.121 ns | | | routed gates |

The eye opening is measured against the ideal swing of 74 dBOhm, so a figure above 100 % shows gain beyond
the specification's minimum. The operating-point margins of the TIA headers, bleeds and follower sinks and
of the buffer tails, each with 60 uA p-p of signal, are at least 74.7, 89.2, 102.5 and 91.1 mV at their
worst corners (ff_hot, ss_cold, ff_hot, ss_cold). The steering pair and its tail keep at least 91.3 mV
(ff_hot, dark) and 62.2 mV (ss_hot, 30 uA) above saturation, and the loop's replica sinks, integrator sink
and slow tail at least 122.9 mV (ss_hot). The output balance is held 0.2 dB either side of its tt figure,
because the test path taps OUTP alone against a ratio fixed at tt. The bias start-up row simulates the bias
cell alone, which is a schematic. The leakage row reads the open injection T-switch alone and leaves out the
power-down clamp, the PMOS that holds PD at VDD with EN low and is off in operation, whose leakage the
DC-balance loop cancels together with that of its twin on PDD. The controller's three rows come from its own
benches, which have no analog corner.

## Supply rejection

Both steering gates of the DC-balance loop refer to VSS through matched impedances, so ripple on VDD stays
common mode at the two inputs. The figure below gives the differential output caused by 1 V of supply
ripple, divided by the transimpedance at the same frequency, so it reads as an input current per volt of
ripple. Its worst value from 100 kHz to 100 MHz is 4.5 uA/V (ff_cold, dark), and 4.0 uA/V at 3 sigma
of 20 mismatch samples at tt, against the project's limit of 10 uA/V. For example, 10 mV of ripple at
10 MHz then looks like at most about 0.05 uA of light, 0.5% of the smallest signal.

![Supply rejection](plot_supply_rejection.png)

The curves come from `make plots` on the circuits of commit 69b61ff (supply bench, input core extracted,
other blocks schematic), those of the run above.

## Test mode

The test controller sits in reset, with every test switch open, unless TMODE, EN and the bias cell's READY
are all high. The switch drivers also gate each series switch with the same three signals in the analog
domain, so no test switch can close in the application, where TMODE is held low. A supply ramp with TMODE
and EN held high leaves no mode behind, because READY rises only once the bias cell runs.

With TMODE high, the controller shifts TDI on every rising edge of TCK. A frame is 12 bits, sent first bit
first:

| Bits | Content | Value |
|---|---|---|
| 1 to 8 | Key | 1 0 1 1 0 1 0 0 |
| 9 and 10 | Mode code, high bit first | see the table of modes |
| 11 and 12 | Complement of the mode code | the code inverted bit by bit |

A mode is accepted on the rising edge that shifts the twelfth bit, and only when the key, the code and its
complement arrive in that order with nothing between them. A wrong key or complement, a short frame, or a
frame interrupted by TMODE going low is refused. An accepted mode holds while TMODE stays high, whatever
TDI carries afterwards, until a later complete frame names another mode.

| Mode | Code | Frame (bits 1 to 12) | Injection into PD | TEST pad |
|---|---|---|---|---|
| NORMAL | 00 | 1011 0100 00 11 | off | open |
| GAIN | 01 | 1011 0100 01 10 | IBIAS copy chopped at TCK/2 | OUTP through the follower |
| QUIET | 10 | 1011 0100 10 01 | off | OUTP through the follower |
| LOOP | 11 | 1011 0100 11 00 | off | DC-loop control voltage through the second follower |

Every mode change is break-before-make. On the edge that accepts a frame naming a new mode, every series
switch opens, and the new set closes on the next rising edge, one TCK period (50 ns at 20 MHz) later. The
switch drivers open faster than they close. In GAIN mode the chopper toggles on every rising edge of TCK, so
the injected current is a square wave of 0 and 20 uA at exactly TCK/2.

The unlock frame for GAIN, with TDI changed on the falling edge of TCK so that it is stable at each rising
edge:

```
TMODE  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
TCK    _______/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\______
TDI    ____/‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾\________________________
bit           1     0     1     1     0     1     0     0     0     1     1     0
            |<-------------------- key -------------------->|<- code -->|<- compl ->|
                                                                                ^ frame accepted
                                                                                      ^ GAIN switches close
```

## Tester timing

The controller samples TDI, TMODE and EN on the rising edge of TCK. Change them after the falling edge,
inside the window below, which is the window the routed controller is timed for.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| TCK frequency | 19 | 20 | 20 | MHz |
| TCK duty cycle | | 50 | | % |
| TCK edge uncertainty | | | 0.2 | ns |
| TDI, TMODE and EN after the falling edge of TCK | 0 | | 5 | ns |
| Transition time of TCK, TDI, TMODE and EN | | | 0.5 | ns |

A faster TCK is not timed. A slower one moves the chopped fundamental of GAIN mode below 10 MHz, where
the optical path's transimpedance falls by 0.18 dB per octave (channel AC of the model bench at tt, input
core extracted, other blocks schematic), so at 19 MHz the estimate below moves by about 0.01 dB.

## Production test procedure

The procedure measures the transimpedance of the optical path without light, through the test path. It
needs the 20 uA IBIAS source, a digital pattern on TCK, TDI and TMODE, and a 5 pF load on TEST with a
digitiser or a lock-in measurement at 10 MHz. Keep both photodiode dies bonded and dark, because the ratio K
below assumes them in place.

1. Power up with EN, TMODE, TCK and TDI low, bring VDD into its range, then apply IBIAS.
2. Raise EN and wait at least 3 us for the bias cell to start and the DC-balance loop to settle.
3. Raise TMODE. The controller leaves reset with every test switch open.
4. Start TCK at 20 MHz and shift the GAIN frame 1011 0100 01 10, changing TDI on the falling edges.
5. Keep TCK running and TDI at either level. GAIN holds, and the chopped current of 0 to 20 uA enters PD.
6. Wait 5 us for the DC-balance loop to settle on the chopped current's average of 10 uA.
7. Measure the 10 MHz fundamental of the TEST pad's voltage, V_test in volts peak, over at least 5 us
   (50 periods).
8. Compute the test-path transimpedance Zt_test = 20 log10(V_test / I_f), with the injected fundamental
   I_f = (2/pi) x 20 uA = 12.73 uA peak.
9. Estimate the optical transimpedance at 10 MHz as Zt_test - K, with the fixed ratio K = -7.66 dB.
10. Apply the pass limit below.
11. Shift the NORMAL frame 1011 0100 00 11, then take TMODE low. Every test switch is open from the edge that
    accepts NORMAL, and TMODE low holds the controller in reset.

The ratio K is the test path's transimpedance over the optical path's at 10 MHz, both with the dark
photodiodes in place, taken once from the tt schematic (testpath bench: 71.88 dBOhm through the test pad,
79.54 dBOhm optical). It is never recomputed at another corner. Over the five corners the test path stays
within the row's 1 dB of the optical path after K (0.43 dB at worst in the run above), so an estimate of at
least 75 dBOhm guarantees the specification's 74 dBOhm. The pass limit on TEST is therefore

    Zt_test >= 75 + K = 67.34 dBOhm, or V_test >= 29.6 mV peak.

The IBIAS source's error enters the estimate directly (1% of IBIAS is 0.09 dB), so calibrate the source.

QUIET mode routes OUTP to TEST with no injection, for a measurement of the output's noise floor or its common
mode. LOOP mode routes the DC-balance loop's control voltage VCTL to TEST through a PMOS follower, which
adds about 0.5 V, so TEST shows VCTL plus that shift and rises with the average photocurrent that the loop
cancels. No bench of the project reads TEST in LOOP mode yet, so this datasheet gives no dark or lit level
for it. You can use LOOP mode to watch the loop follow the light, but it is not part of the pass limits.

## How wake-up and offset are measured

Wake-up starts from power-down with the photodiode lit, which is the state between bursts. EN is low, 30 uA
of average photocurrent flows out of PD through its ESD diode to VDD, and the photodiode's Rj sits behind
1 pF, so the die cannot push a false current into PD when the TIA wakes. EN rises at 0.2 us through a 50 Ohm
driver, and a PRBS7 pattern at 200 Mb/s (10 uA p-p on 30 uA, and 60 uA p-p for the second row) runs
throughout. The record of OUTP - OUTN is cut into windows one pattern period long (127 bits, 635 ns), one bit
apart. Each window gives its mean, which is the offset, and its swing, the mean of the samples above the
mean less the mean of those below. The last window must agree with the one a period earlier within 2 mV and
0.2 dB, and must lie within 10 mV of zero, or the record fails. The wake-up time is the centre of the first
window, counted from the enable edge, after which every window stays within 10 mV of zero and within 1 dB of
the last window's swing. At 60 uA p-p the worst window centred 3 us or more after enable is also taken over
five mismatch samples at ss_hot and ss_cold and given as the mean less and plus three standard deviations.

A re-wake starts from the channel settled and lit, with EN high and the same pattern at 60 uA p-p on PD.
EN falls for 0.3 us, which is shorter than the bias cell's start-up, and the late offset is taken from its
second rising edge in the same way, over five mismatch samples at ss_cold. EN falls 38 bits into the
pattern's first period and rises again 98 bits into it.

The wake-up time and the late offset move with the pattern's phase at the enable edge, because fast acquire
ends on a sample of the pattern's slow wander rather than on its average. The figures in the table are for
the benches' phase, with EN rising 38 bits into the pattern's first period in the wake bench, and other
phases can take longer. On the nominal sample at ss_hot with 60 uA p-p, the wake-up read 1.51, 1.45, 1.32
and 1.71 us with EN rising at the bench's 0.2 us and at 0.3, 0.4 and 0.5 us (wake bench decks with the
enable moved, input core extracted, other blocks schematic, in the design notes under "Late offset at
60 uA p-p"). No mismatch samples were run at other phases, so allow for less margin than the table shows.

The offset is the worst differential output from 3.0 to 3.6 us (2.8 to 3.4 us after enable), with 30 uA of
steady photocurrent and the same lit power-down before it. It is taken over 20 mismatch samples with fixed
seeds at each of the five corners and given as the mean less and plus three standard deviations.

## Typical curves

Transimpedance against frequency at tt and at the corners of lowest and highest gain, with the photodiode,
the pads and 100 fF on each output. The fall below 1 MHz is the DC-balance loop's high-pass corner.

![Transimpedance](plot_transimpedance.png)

The eye of OUTP - OUTN at tt with PRBS7 of 10 uA p-p on 30 uA average at 200 Mb/s, folded on two bit times
after the first pattern period.

![Eye at tt](plot_eye.png)

Wake-up at tt from lit power-down, with PRBS7 of 10 uA p-p on 30 uA. EN rises at 0.2 us, fast acquire
pulls the output to zero within about 1.1 us and the slow loop holds it there.

![Wake-up](plot_wake.png)

All three come from `make plots` on the circuits of commit 69b61ff (ac, pattern and wake benches, input
core extracted, other blocks schematic), those of the run above.

## Long patterns

A record of one whole PRBS15 period is too long for a transistor simulation, so it runs through the
channel's real-number model, whose parameters are fitted from block simulations at the same corner.
`make model-prbs` runs 32,767 bits of PRBS15 and 64 periods of PRBS7 at 200 Mb/s, at 10 and 60 uA p-p on
30 uA, with the model fitted at tt and at the corners where the DC-balance loop is slowest (ss_hot) and
fastest (ff_cold). The table comes from a run of that target at commit 9016b40, where the fitted model
lies within 0.07 dB of the transistors' transimpedance at 10 MHz and within 0.18 dB, phase included, from
100 kHz to 300 MHz at every corner (model bench, input core extracted, other blocks schematic).

| Fitted at | Loop unity gain | Eye, PRBS7 | Eye, PRBS15 | Eye lost to PRBS15 | Baseline peak-to-peak, PRBS15 | Worst wander in a run |
|---|---|---|---|---|---|---|
| tt | 401 kHz | 179.0 % | 127.7 % | 51.4 % | 31.2 % | 4.53 % |
| ss_hot | 274 kHz | 211.8 % | 155.9 % | 55.9 % | 28.3 % | 2.93 % |
| ff_cold | 582 kHz | 146.9 % | 99.0 % | 47.9 % | 36.2 % | 6.71 % |

These figures come from the model, not from the transistors. Each eye is measured against the ideal
74 dBOhm swing, as in the table of electrical characteristics, and the eye lost is the PRBS7 eye less the
PRBS15 eye in the same units. A long pattern costs more than its longest run suggests. Within one run of
equal bits the output drifts by at most the wander in the last column, the largest drift from the first
to the last bit of a run in percent of the settled swing. Between runs the DC-balance loop follows the
pattern's slow changes of balance, so the baseline itself moves. The baseline is each bit's level less
the settled level of its value, averaged over 31 bits to remove intersymbol interference, and its
peak-to-peak over the period is given in percent of the settled swing. Over PRBS7 the same measure reads
1.4 to 4.1 %, which is what intersymbol interference leaves in it.

The model is linear about its operating point, so 10 and 60 uA p-p give the same percentages and the
table says nothing about compression at 60 uA p-p, which the pattern bench covers on the transistors over
three PRBS7 periods. If your limiting stage has a slicing threshold of its own, allow for the baseline's
movement as well as the eye, or use a line code that keeps the pattern balanced over runs of about 80 bits
(the loop's time constant near 400 kHz).

## Power-down and start-up

With EN low, every block is off. The TIA headers cut the amplifier current, PD and PDD are held at VDD, and
any photocurrent leaves PD through its ESD diode. The power-down current includes the ESD pairs, the rail
clamp, the test mux and the routed test controller's standard cells, whose leakage is simulated from their
transistors. The bias cell reaches 98 % of its current within 0.48 us of EN at every corner, after which
READY rises, and the channel is within 10 mV and 1 dB of its settled output within the wake-up time of the
table above. Every rising edge of EN runs the whole sequence, however short the power-down before it: the
loop stays in reset until about 0.3 us after READY, then acquires for about 0.8 us, and the slow loop holds
the output after that.

| Pin | With EN low |
|---|---|
| PD | Held at VDD. Photocurrent flows through the ESD diode to VDD, so PD sits above VDD by the figure in the table above |
| PDD | Held at VDD |
| OUTP, OUTN | Pulled to VDD through the buffer's loads |
| TEST | Open, with every test switch off |
| EN | Input, low |
| IBIAS | Sinks the source's 20 uA to VSS through a switched diode, at 1.26 to 1.48 V |
| TCK, TDI, TMODE | Ignored, with the controller held in reset. Hold them low, as the power-down current assumes |
| VDD, VSS | Supply. VDD draws the power-down current of the table above, and VSS returns it with the IBIAS source's 20 uA |

The IBIAS source must hold its 20 uA up to 0.78 V while EN is high, where the pin sits at the input
diode's V_GS, and up to 1.48 V while EN is low, which the compliance of 1.5 V in the operating conditions
covers. With EN low the powerdown bench reads the pin at 1.26 V at ff_cold to 1.48 V at ss_hot over the five
corners (its IBIAS row in the run named under the electrical characteristics, which gives the pin against
VDD). Resting above its active level, the pin gives the bias cell its current as soon as EN rises. It never
rises above VDD once VDD is up, whatever the source's compliance. With VDD down nothing sinks the current,
so apply IBIAS after VDD.

The DC-balance loop can cancel an average photocurrent up to its steering range, which the model bench
fits as 58.5 uA at tt. A larger average leaves an offset that the loop cannot remove, so keep the average
photocurrent inside the operating conditions.

## ESD

PD, PDD and TEST each carry a diode pair, a P+/N-well diode to VDD and an N+/P-well diode to VSS, and an
RC-triggered clamp joins VDD to VSS. The pairs are sized for a 500 V human-body-model zap, the level that
JEDEC's JEP155 ("Recommended ESD Target Levels for HBM/MM Qualification") gives as safe for manufacturing with
basic ESD control. Its peak is about 0.33 A. The hbm bench zaps each of the three pads with each polarity
through the JS-001 network (100 pF, 1.5 kOhm and 7.5 uH), to VSS with VDD open and to VDD with VSS open, on
the unpowered chip with its routed controller. The
kit's diode models carry no high-current series resistance, so the bench adds the drawn path's resistance
from the pad through the diode's contacts to the rail (3.3 Ohm through the diode to VDD, 2.9 Ohm through the
diode to VSS, from the input core's layout). TEST's pair is a schematic device until the test mux is drawn
and takes the same figures. The figures below come from the run named under the electrical characteristics,
which zaps each pad with both polarities at ss_cold with VSS grounded. Of the 60 cases over every corner and
both rails, tabled in the design notes under "Zap cases", these bind each row. TEST's own highest diode
current there, 6.29 mA/um at +500 V to VDD at ss_hot, lies 0.05 mA/um above the figure below.

| Characteristic | Limit | Worst | Worst at | Source |
|---|---|---|---|---|
| Peak voltage across any thin gate oxide, PD and PDD | at most 4 V | 3.42 V | ss_cold, +500 V to VSS | extracted core |
| Peak voltage across any thin gate oxide, TEST | at most 4 V | 3.57 V | ss_cold, +500 V to VSS | schematic test mux |
| Peak diode current per um of junction perimeter, PD and PDD | at most 10 mA/um | 6.74 mA/um | ss_cold, -500 V to VSS | extracted core |
| Peak diode current per um of junction perimeter, TEST | at most 10 mA/um | 6.24 mA/um | ss_cold, +500 V to VSS | schematic test mux |

The devices on the zapped pad are taken at the pin, ahead of the path's resistance, so the gate figure is an
upper bound. The other pins have no ESD of their own in this block. TCK, TDI and TMODE, which a tester drives,
and EN, IBIAS, OUTP and OUTN need the ESD of the chip's own pad ring.

## Layout

The input core (both pads' ESD pairs, the injection T-switch and its twin, and the two TIA halves) is drawn
as mirror-image halves about the PD/PDD axis, with the input devices interdigitated between dummies and the
feedback and load resistors interleaved. The joins from each feedback resistor to its pad are drawn as
mirror images, and the ESD diodes are striped with contacts on every stripe and tap. It measures 121.3 by
62.9 um and is clean in DRC and matches its schematic in LVS. Its extracted
netlist is what every channel figure above simulates.

![Input core layout](input_core_layout.png)
