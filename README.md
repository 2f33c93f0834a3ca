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
| rtl/ | the search controller, its d_cosim wrapper and the make rules that build the library |
| benches/ | plain ngspice testbenches, one per figure group, and the post script benches/trim_steps.py |
| scripts/ | write_dac.py (the DAC's unit array and its loop bench) and write_faults.py (the threshold-fault copies, written into build/faults at build time) |
| signoff/ | the locked limits, the configuration that adds cells, benches and the project's own rows, and the pending list |
| doc/ | design_review.rst and design_notes.md |
| tests/ | tests of the project's scripts, with their inputs in tests/cases |

RESULTS_TABLE

## Commands

`make` builds the controller library and the fault copies from source, then runs the typical calibration of the whole circuit and prints its figures.

`make check` is the test command. It builds everything, runs the tests of the project's scripts (pytest) and then `signoff run signoff/ninob.toml`, the whole sign-off of every configuration in signoff/. `.ci/run` installs what is missing, runs `make check` with an empty HOME, prints the pending list, and passes only when the last sign-off line is SIGNOFF PASS or SIGNOFF OPEN.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list) |
| ngspice 45 | every bench, with KLU |
| Verilator 5 | the controller's d_cosim library, through `ngspice vlnggen` |
| sky130A PDK under $PDK_ROOT | device models (libs.tech/combined) and sky130_fd_sc_hd cells |
| Python 3 with pytest | the scripts and their tests |
| GNU make | the build |

Every package named by the specification was available, so none was replaced.
