# Ninob

Ninob is a self-calibrating 0.9 V reference buffer for the analog front end of an optical-link receiver, built on SKY130 (sky130A). It copies a 0.9 V reference onto the bias and threshold rail of the transimpedance and limiting amplifiers, a load of 5 pF in parallel with 20 kΩ, from one supply of 1.62 V to 1.98 V over −40 °C to 125 °C. At power-up it trims its own offset with a 7-bit successive-approximation search and then holds the rail within ±1.5 mV of the reference.

The amplifier is a two-stage Miller design whose first stage has two NMOS differential pairs, each with its own tail, on one PMOS mirror load. Every input side holds one device of each pair, so a threshold shift in one input device moves the offset only half as far as in a single pair, and shifts in opposite branches cancel.

## Block diagram

```
                 ┌────────────┐ pbias, nbias
                 │ ninob_bias │───────────────┬───────────────────┐
                 └────────────┘               ▼                   ▼
 vref ──┬─────────────────────────── inp ┌───────────┐      ┌───────────┐
        │    ┌──────────────┐ ── inm ──► │           │ trim │           │◄── t[6:0]
        ├───►│ ninob_switch │ ◄── out ── │ ninob_amp │◄────►│ ninob_dac │
        │    │              │ ── ccout ─►│           │ up,  │           │◄── vref
        │    └──────▲───────┘            └─────┬─────┘ down └───────────┘
        │           cal                        │ out
        │    ┌──────────────┐                  ├────────► vout, 5 pF ∥ 20 kΩ
        └───►│ ninob_latch  │ ◄────────────────┘
   strobe ──►│ StrongARM    │ ── cmp ──► ninob_cal ──► t[6:0], cal, strobe, done
             └──────────────┘                ▲
                                  clk, rst_n through kit buffers
```

## Results

Every figure in the table comes from `signoff run signoff/ninob.toml` as `.ci/run` ran it on a clean clone of commit 8ed3abd. The amplifier core is drawn, and every bench that holds it simulates the netlist extracted from its layout (capacitance only), with the other blocks from their schematics and estimated wire loads. The column Schematic repeats the amplifier's own rows with its schematic (`signoff sim signoff/ninob.toml amp_ac amp_psrr --corner tt,ss_cold,ff_hot --schematic` on commit 7c2b0c6, the same circuit). The fault benches use renamed schematic copies of the amplifier, and trim_ref holds no amplifier. The model, logic and flow rows are not built yet. Offset after trim is the closed-loop output's error from the reference, and offset before trim is input-referred at the reset code. The first group is the specification's, the last rows are the project's own review rows.

| Row | Figure | Unit | Limit | Worst at | Source | Schematic | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain into 5 pF and 20 kohm, extracted | 65.667 (65.667 to 73.329) | dB | at least 60 | ff_hot | extracted amplifier | 65.577 (65.577 to 73.32) | met |
| Phase margin as a unity-gain buffer into the load, extracted | 66.129 (66.129 to 84.414) | deg | at least 55 | ff_hot | extracted amplifier | 65.674 (65.674 to 84.649) | met |
| Unity-gain bandwidth into the load, extracted | 12.848 (12.848 to 17.066) | MHz | at least 10 | ss_cold | extracted amplifier | 13.641 (13.641 to 17.751) | met (stretch) |
| Supply rejection of the buffer at 100 kHz, extracted | 41.816 (41.816 to 45.451) | dB | at least 40 | ss_cold | extracted amplifier | 42.333 (42.333 to 45.875) | met (stretch) |
| Input-referred offset at the reset code, over mismatch | 2.8832 (-1.882 to 2.8832) | mV | at least -15, at most 15 | ff_hot sample 28 | extracted amplifier |  | met |
| Trim range below the reset code, input-referred | 25.822 (25.822 to 26.11) | mV | at least 20 | tt | extracted amplifier |  | met |
| Trim range above the reset code, input-referred | 25.298 (25.298 to 25.608) | mV | at least 20 | tt | extracted amplifier |  | met |
| Largest trim step of the 127, input-referred | 0.423 (0.413 to 0.423) | mV | at most 0.5 | ss_cold | extracted amplifier |  | met |
| Phase margin of the trim reference loop | 70.337 (70.337 to 71.76) | deg | at least 55 | ff_hot | schematic |  | met |
| Bias start-up from a 5 us supply ramp | 4.3237 (3.4012 to 4.3237) | us | at most 10 | ss_cold | extracted amplifier |  | met |
| Offset after trim, nominal typical run | -0.1009 | mV | at least -1.5, at most 1.5 | tt | extracted amplifier |  | met |
| Offset after trim, over mismatch | -0.4594 (-0.4594 to -0.0512) | mV | at least -1.5, at most 1.5 | ss_cold sample 2 | extracted amplifier |  | met |
| Calibration done after reset release | 19.202 (19.102 to 19.202) | us | at most 40 | ff_hot sample 5 | extracted amplifier |  | met |
| Supply current including the load current | 348.11 | uA | at most 600 | tt | extracted amplifier |  | met |
| Offset after trim, 20 mV shift on one input device | -0.1166 | mV | at least -1.5, at most 1.5 | tt | schematic |  | met |
| Offset before trim, 20 mV shift on one input device | -9.7221 | mV | no limit | tt | schematic |  | measured (stretch) |
| Offset before trim, 20 mV shift on two devices of one branch | -19.846 | mV | no limit | tt | schematic |  | measured (stretch) |
| Offset after trim, 20 mV shift on two devices of one branch | -0.2087 | mV | no limit | tt | schematic |  | measured (stretch) |
| Offset before trim, 20 mV shift on two devices in opposite branches | 0.2918 | mV | no limit | tt | schematic |  | measured (stretch) |
| Offset after trim, 20 mV shift on two devices in opposite branches | -0.1093 | mV | no limit | tt | schematic |  | measured (stretch) |
| Searched code against the best of all 128, on the model | not built | codes | at most 1 |  | — |  | not measured |
| Settled offset after trim, model less transistors | not built | mV | at least -0.6, at most 0.6 |  | — |  | not measured |
| Failures of the self-checking controller bench | not built |  | at most 0 |  | — |  | not measured |
| Unknown controller outputs after reset | not built |  | at most 0 |  | — |  | not measured |
| Worst setup slack of the routed controller, slow and fast | not built | ns | at least 0 |  | — |  | not measured |
| Worst hold slack of the routed controller, slow and fast | not built | ns | at least 0 |  | — |  | not measured |
| Routing and DRC violations of the controller | not built |  | at most 0 |  | — |  | not measured |
| Second-stage gm, whose lvt sink tracks the tails over corners | 2.5262 (2.5262 to 2.6015) | mS | at least 1.6 | tt | extracted amplifier | 2.5262 (2.5262 to 2.6104) | met |
| Bias start-up from pbias at vdd and nbias at 0 with the supply up | 0.95523 (0.62116 to 0.95523) | us | at most 10 | ss_cold | extracted amplifier |  | met |
| Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way | 47.585 (47.585 to 84.162) | mV | at least 40 | ff_hot temp=125 | extracted amplifier |  | met |
| Largest trim step of the 127 over mismatch samples | 0.463 (0.374 to 0.463) | mV | at most 0.5 | ss_cold sample 2 | extracted amplifier |  | met |

At the typical corner the nominal calibration ends at code 63 and 19.10 µs after reset release, with −0.10 mV of offset after trim and 348 µA of supply current including the 45 µA into the load. The controller runs in d_cosim and draws no current, so this figure leaves out the controller's own supply current, which comes with its routed flow. The 20 mV threshold shift moves the untrimmed offset by −9.7 mV on one input device, by −19.8 mV on two in one branch and by +0.3 mV on two in opposite branches, as the duplicated input stage predicts, and every case trims to within 0.21 mV.

The whole of CI on that commit took 18 min 36 s of wall time on 8 cores (126 core-minutes), of which the drawn amplifier's own configuration took about 83 s (DRC, LVS, extraction, its row at three corners and its fault).

### Drawn amplifier

![ninob_amp layout](doc/ninob_amp_layout.png)

layout/ninob_amp.tcl draws ninob_amp with Magic and the kit's device generators into build/layout/ninob_amp.gds at build time (147.0 µm × 59.5 µm, 8,746 µm²). The input quad sits in the centre in two rows, A B B A over B A A B, so that the centroids of inp's and inm's devices and of both pairs fall on the array's centre, with a dummy at each row end and the cascodes above their drains. The tails and cascode diodes, and the mirror loads, are interdigitated with dummies. The second stage is to the right with the Miller capacitor's two halves beside it, and nothing but the plates is on metal 3 under them. `signoff run signoff/ninob_amp.toml` in CI: about 2 minutesLINE

### Crossings and sweeps

doc/crossings.md holds `make crossings` on commit 7c2b0c6 (the uncommitted changes then were to README.md and a comment of crossings/write_tables.py only). At the seven crossing corners (ss at 1.62 V and 125 °C, ff at 1.62 V and 125 °C, ff at 1.98 V and −40 °C, tt with high and with low passives, ss_cold with low passives and ff_hot with high passives) every row is met but one: the calibration decision at ff, 1.98 V, 125 °C with high passives gives 36.1 mV against the project's 40 mV, and stands in the pending list. The worst crossing figures are 64.4 dB of gain and 2.12 mS of gm2 (ff_hot with high passives, code 0), 65.9° of phase margin (ff at 1.62 V, 125 °C), 11.05 MHz of bandwidth (ss hot, code 0), 65.7° in the trim reference loop and a 0.435 mV step (ss_cold with low passives), 24.5 mV of trim range, a bias start of 4.19 µs from the 5 µs ramp, 0.68 µs from every node at 0 V, a start already settled when a 1 ms ramp reaches 1.62 V, and a nominal calibration within −0.40 mV drawing up to 469 µA (ff at 1.62 V, 125 °C).

doc/sweeps.md holds `make sweeps JOBS=8` on commit 038cfaf (the uncommitted changes then were to README.md, doc/design_review.rst and signoff/pending only), which took 57.7 min of wall time on 8 cores (430 core-minutes). Every row is met over 30 mismatch samples. The largest trim step is 0.47 mV at ss_cold and 0.44 mV at ff_hot, with at least 22.3 mV of trim range either way. The offset after trim lies within −0.46 to −0.007 mV at tt, ss_cold and ff_hot, with a spread of at most 0.45 mV, and every calibration is done within 19.2 µs.

### Pending

signoff/pending holds what is not met or not built yet, and CI prints it. No limit of the specification is missed by a built bench. These parts are not built yet: the real-number model and its bench (rows model_search and model_agreement), the self-checking logic bench and the reset test (logic_bench, logic_reset), the OpenROAD flow of the controller (flow_setup, flow_hold, flow_drc), the datasheet, and the planted faults that move a figure of the model and that break the logic. The project's calibration-decision row is missed at one crossing outside CI (above).

The list as CI prints it:

```
ninob:spec:model_search       the real-number model and its bench are not built yet
ninob:spec:model_agreement    the real-number model and its bench are not built yet
ninob:spec:logic_bench        the self-checking controller bench is not built yet
ninob:spec:logic_reset        the Icarus reset test of the controller is not built yet
ninob:spec:flow_setup         the OpenROAD flow of the controller is not built yet
ninob:spec:flow_hold          the OpenROAD flow of the controller is not built yet
ninob:spec:flow_drc           the OpenROAD flow of the controller is not built yet
model                         real-number SystemVerilog model of buffer and calibration, and its bench
logic                         self-checking bench of ninob_cal around the model, and the Icarus reset test
flow                          OpenROAD sky130hd flow of ninob_cal, timed slow and fast with 5% derate
datasheet                     datasheet marking each figure as model, schematic or extracted
fault_circuit_model           planted circuit fault that moves a figure of the model
fault_logic                   planted logic fault
crossings:spec:calibration_decision   36.1 mV against at least 40 mV at ff, 1.98 V, 125 C with high resistors and capacitors (make crossings on 7c2b0c6, doc/crossings.md), the only miss at the crossings; the margin hot is set by the amplifier's first-stage gain (37 dB at ff_hot against its 44 dB budget) and tau1, not by gate charge (decision offset under 3 uV), and is not mended yet
```

## Commands

`make` builds the controller library, the fault copies and the amplifier's layout from source, then runs the typical calibration of the whole circuit and prints its figures.

`make check` is the test command. It builds everything, runs the tests of the project's scripts (pytest), then `signoff run signoff/ninob_amp.toml` (the drawn amplifier alone) and `signoff run signoff/ninob.toml` (every row of the buffer). `.ci/run` installs what is missing, runs `make check` with an empty HOME, prints the pending list, and passes only when each of the two configurations ends in SIGNOFF PASS or SIGNOFF OPEN.

`make layout` draws the amplifier core into build/layout/ninob_amp.gds, and `make layout_plot` redraws doc/ninob_amp_layout.png from it.

`make crossings` and `make sweeps` run outside CI. The first runs each block's shortest bench at the crossings of the specification's ranges that the three sign-off corners leave out, the bias start-up variants and amp_ac at codes 0 and 127 at every corner. The second runs trim_dac with 30 mismatch samples at ff_hot and ss_cold and calibrate with 30 samples at every corner. Both take `JOBS=N` (default 8) and write doc/crossings.md and doc/sweeps.md through crossings/write_tables.py.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list) |
| ngspice 45 | every bench, with KLU |
| Verilator 5 | the controller's d_cosim library, through `ngspice vlnggen` |
| g++ | compiles the Verilator library (installed by .ci/run when missing) |
| sky130A PDK under $PDK_ROOT | device models (libs.tech/combined) and sky130_fd_sc_hd cells |
| Python 3 with pytest | the scripts and their tests |
| Magic 8.3 | draws the amplifier from the kit's device generators (layout/ninob_amp.tcl), and signoff's extraction |
| Netgen, KLayout | signoff's LVS and DRC of the drawn amplifier |
| GNU make | the build |

Every package named by the specification was available, so none was replaced.

## Operation

In normal mode (cal low) the switch network closes the feedback gate from out to inm and connects the Miller capacitor to the output, so the amplifier is a unity-gain buffer of vref. The trim DAC draws a steady current difference from the two first-stage nodes, which is the stored correction. The latch is not clocked, so nothing disturbs the reference pin.

Reset holds trim code 64. When rst_n rises, the controller synchronises it and waits 100 cycles in normal mode, so that the bias and the trim reference settle. It then decides one bit per 10 cycles from the MSB down: the trial bit is set with the loop closed for 4 cycles, cal is raised for 5 cycles (feedback gate open, inm tied to vref, the Miller capacitor's output plate floating), and the latch is strobed in the tenth cycle. cmp is high when the output is above vref, and the controller then clears the trial bit. After the LSB it waits 20 cycles and raises done, which stays high until the next reset. The sequence takes 192 cycles (19.2 µs at 10 MHz). vout is valid only while done is high, and clk must run until done rises.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.9 V reference, through 1 kΩ from the bench |
| vout | output | buffered reference, into 5 pF ∥ 20 kΩ |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset, held low until vdd is in range |
| done | output | calibration finished |
| ck, rstb, cmp | output | buffered clock, reset and decision towards the controller |
| t0 to t6, cal, strobe, fin | input | controller outputs (trim code, calibration mode, latch strobe, done) |

The controller, rtl/ninob_cal.sv, is synthesisable SystemVerilog. In the benches it runs in ngspice through d_cosim as a Verilator library built by `ngspice vlnggen` (rtl/ninob_cal_cosim.sv gives it one input and one output vector).

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top netlist/ninob.spice; netlist/ninob_dac.spice is written by scripts/write_dac.py |
| layout/ | the Magic script that draws ninob_amp, its make rules and the plot script |
| rtl/ | the search controller, its d_cosim wrapper and the make rules that build the library |
| benches/ | plain ngspice testbenches, one per figure group, and the post script benches/trim_steps.py |
| scripts/ | write_dac.py (the DAC's unit array and its loop bench) and write_faults.py (the threshold-fault copies, written into build/faults at build time) |
| signoff/ | the locked limits, the two configurations that add cells, layouts, benches, faults and the project's own rows, and the pending list |
| crossings/ | the configuration of the crossing corners, two start-up benches, the make rules of `make crossings` and `make sweeps`, and the table generator |
| doc/ | design_review.rst, design_notes.md, the generated tables crossings.md and sweeps.md, and the layout plot |
| tests/ | tests of the project's scripts with their inputs in tests/cases, and the planted faults in tests/faults |
