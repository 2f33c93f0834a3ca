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

RESULTS_PLACEHOLDER
