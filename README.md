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

Every figure below comes from `signoff run signoff/ninob.toml` as `.ci/run` ran it on a clean clone of commit b627557, on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is extracted, and the rows whose description says "extracted" are met on the schematic only. The model, logic and flow rows are not built yet. Offset after trim is the closed-loop output's error from the reference, and offset before trim is input-referred at the reset code. The first group is the specification's, the last four rows are the project's own review rows.

| Row | Figure | Unit | Limit | Worst at | Source | Status | Run |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain into 5 pF and 20 kohm, extracted | 65.577 (65.577 to 73.32) | dB | at least 60 | ff_hot | schematic | met | CI b627557 |
| Phase margin as a unity-gain buffer into the load, extracted | 65.327 (65.327 to 84.633) | deg | at least 55 | ff_hot | schematic | met | CI b627557 |
| Unity-gain bandwidth into the load, extracted | 13.684 (13.684 to 17.723) | MHz | at least 10 | ss_cold | schematic | met (stretch) | CI b627557 |
| Supply rejection of the buffer at 100 kHz, extracted | 42.332 (42.332 to 45.873) | dB | at least 40 | ss_cold | schematic | met (stretch) | CI b627557 |
| Input-referred offset at the reset code, over mismatch | 3.819 (-2.3527 to 3.819) | mV | at least -15, at most 15 | ss_cold sample 6 | schematic | met | CI b627557 |
| Trim range below the reset code, input-referred | 25.665 (25.665 to 26.269) | mV | at least 20 | ss_cold | schematic | met | CI b627557 |
| Trim range above the reset code, input-referred | 25.118 (25.118 to 25.772) | mV | at least 20 | ss_cold | schematic | met | CI b627557 |
| Largest trim step of the 127, input-referred | 0.416 (0.411 to 0.416) | mV | at most 0.5 | ss_cold | schematic | met | CI b627557 |
| Phase margin of the trim reference loop | 70.337 (70.337 to 71.76) | deg | at least 55 | ff_hot | schematic | met | CI b627557 |
| Bias start-up from a 5 us supply ramp | 4.803 (4.6287 to 4.803) | us | at most 10 | ss_cold | schematic | met | CI b627557 |
| Offset after trim, nominal typical run | -0.1063 | mV | at least -1.5, at most 1.5 | tt | schematic | met | CI b627557 |
| Offset after trim, over mismatch | -0.4384 (-0.4384 to -0.004) | mV | at least -1.5, at most 1.5 | ff_hot sample 4 | schematic | met | CI b627557 |
| Calibration done after reset release | 19.102 | us | at most 40 | ss_cold sample 3 | schematic | met | CI b627557 |
| Supply current including the load current | 348.11 | uA | at most 600 | tt | schematic | met | CI b627557 |
| Offset after trim, 20 mV shift on one input device | -0.1166 | mV | at least -1.5, at most 1.5 | tt | schematic | met | CI b627557 |
| Offset before trim, 20 mV shift on one input device | -9.7221 | mV | no limit | tt | schematic | measured (stretch) | CI b627557 |
| Offset before trim, 20 mV shift on two devices of one branch | -19.846 | mV | no limit | tt | schematic | measured (stretch) | CI b627557 |
| Offset after trim, 20 mV shift on two devices of one branch | -0.2087 | mV | no limit | tt | schematic | measured (stretch) | CI b627557 |
| Offset before trim, 20 mV shift on two devices in opposite branches | 0.2918 | mV | no limit | tt | schematic | measured (stretch) | CI b627557 |
| Offset after trim, 20 mV shift on two devices in opposite branches | -0.1093 | mV | no limit | tt | schematic | measured (stretch) | CI b627557 |
| Searched code against the best of all 128, on the model | not built | codes | at most 1 | — | — | not measured | — |
| Settled offset after trim, model less transistors | not built | mV | at least -0.6, at most 0.6 | — | — | not measured | — |
| Failures of the self-checking controller bench | not built |  | at most 0 | — | — | not measured | — |
| Unknown controller outputs after reset | not built |  | at most 0 | — | — | not measured | — |
| Worst setup slack of the routed controller, slow and fast | not built | ns | at least 0 | — | — | not measured | — |
| Worst hold slack of the routed controller, slow and fast | not built | ns | at least 0 | — | — | not measured | — |
| Routing and DRC violations of the controller | not built |  | at most 0 | — | — | not measured | — |
| Second-stage gm, whose lvt sink tracks the tails over corners | 2.5328 (2.5328 to 2.6174) | mS | at least 1.6 | tt | schematic | met | CI b627557 |
| Bias start-up from pbias at vdd and nbias at 0 with the supply up | 0.94511 (0.61558 to 0.94511) | us | at most 10 | ss_cold | schematic | met | CI b627557 |
| Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way | 41.537 (41.537 to 68.415) | mV | at least 40 | ff_hot | schematic | met | CI b627557 |
| Largest trim step of the 127 over mismatch samples | 0.46 (0.365 to 0.46) | mV | at most 0.5 | ss_cold sample 2 | schematic | met | CI b627557 |

At the typical corner the nominal calibration ends at code 63 and 19.10 µs after reset release, with −0.11 mV of offset after trim and 348 µA of supply current including the 45 µA into the load. The 20 mV threshold shift moves the untrimmed offset by −10.0 mV on one input device, by −20.1 mV on two in one branch and by 0.0 mV on two in opposite branches, as the duplicated input stage predicts, and every case trims to within 0.21 mV.

The whole of CI on that commit took 9 min 36 s of wall time on 8 cores (71 core-minutes). One nominal calibrate run at tt (`make calibrate`, alone on the machine) took 91 s of one core.

### Pending

signoff/pending holds what is not met or not built yet, and CI prints it. No limit of the specification is missed by a built bench. These parts are not built yet: the real-number model and its bench (rows model_search and model_agreement), the self-checking logic bench and the reset test (logic_bench, logic_reset), the OpenROAD flow of the controller (flow_setup, flow_hold, flow_drc), the drawn and extracted amplifier core with its configuration of kind analog, the datasheet, the four planted faults, and the runs outside CI at the specification's crossings.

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
amp_layout                    drawn and extracted amplifier core with its common-centroid quad
amp_analog_config             configuration of kind analog with one row on the drawn amplifier
datasheet                     datasheet marking each figure as model, schematic or extracted
fault_circuit_model           planted circuit fault that moves a figure of the model
fault_circuit                 second planted circuit fault
fault_layout                  planted layout fault
fault_logic                   planted logic fault
crossings                     each block's shortest bench at the specification's crossings outside CI (ss hot, ff at 1.62 V hot, passive extremes), bias_start with a 1 ms ramp and from all nodes at 0 V, trim_dac with 30 samples at ff_hot, amp_ac at codes 0 and 127, with their make targets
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
