# Imatra-Lock

Imatra-Lock is a 7.7 GHz all-digital PLL for the clock generator of a system-on-chip on IHP SG13G2, at 1.2 V +-5 % and -20 to 120 C. It multiplies a 236 to 244 MHz reference by 32 in an LC DCO and delivers DCO/2 through a CML buffer. Its Vernier TDC takes the supplies of its two delay lines from a switched replica ring PLL: a 17-cell slow ring and a 19-cell fast ring lock to the reference on alternate cycles through one PFD and charge pump, so the TDC step stays at Tref/323 (12.9 ps at 240 MHz) across process, voltage and temperature. A PI filter in SystemVerilog, run at REF/2 on the sum of two TDC words, drives the DCO's coarse and fine capacitor banks.

This is the first cut: every analog block is a transistor-level xschem leaf cell on the kit's devices, with a hand-written SPICE level above it, and the logic that acts in lock runs inside ngspice through `d_cosim` with Icarus.

## Block diagram

```
        +-------------------- replica loop ------------------------+
        |  ring17 -LS-+                      +--> filter A --> SF --+--> VREG_S
REF ----+-> PFD <-----mux (REF/2) ---> CP ---+                          |
   |    |  ring19 -LS-+                      +--> filter B --> SF --+--> VREG_F
   |    +----------------------------------------------------------+     |
   |                                                                      v
   +--> entry + 10 slow cells --> slow line, 14 stages (VREG_S)    15 arbiters on
DIV --> entry + 12 fast cells --> fast line, 14 stages (VREG_F)    taps 0 to 14
 ^                                                                 | therm[14:0]
 |                                                                 v
CMOS /4 <- CML /2 <- CML /2 <- CML /2 <-+            logic (tdc_decode, pi_filter,
                        |               |            sequencer, config_regs)
                        v               |                        | coarse[5:0] fine[7:0]
                    CML buffer          |                        v
                    CLKOUT_P/N          +--------------- DCO (npn13G2 pair, MOS tail,
                                                         cmim banks, coil pi model)
bias: beta multiplier, mirrors to DCO, dividers, buffer, CP and followers   (LS: level shifter)
```

## Results

RESULTS_TABLE

## Running

The main job locks the whole transistor loop at the typical corner and draws its lock transient (`doc/plots/lock_typical.png`):

```
make lock
```

CI's check builds every netlist and the logic from source, runs the project's own tests and then the whole sign-off:

```
make all test
signoff run signoff/imatra.toml
```

`signoff run signoff/imatra.toml` is the test command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason; those rows are open items, not met rows.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges the benches against the locked limits in `signoff/imatra.limits.toml`), ngspice 45 with XSPICE and the Icarus `d_cosim` shim, xschem, Icarus Verilog, Tcl 8.6, GNU make and Python 3 with NumPy, SciPy and matplotlib. The IHP SG13G2 kit is expected under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian and PyPI packages and checks for the rest.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/<block>/` | xschem leaf cells and the block's SPICE level above them |
| `analog/top/` | the analog top that wires every block |
| `rtl/`, `tb/` | SystemVerilog logic and its Icarus benches |
| `bench/<block>/` | ngspice decks and Tcl command benches |
| `signoff/` | locked limits copy, configuration, pending list |
| `doc/` | datasheet, design review table, design-failure notes, plots |
| `tests/` | own test inputs, planted-fault patches, tests of the measurement code |
