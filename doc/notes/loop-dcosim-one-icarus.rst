=========================================
Loop: one Icarus instance per ngspice run
=========================================

The behavioural TDC was first planned as a Verilog model in a second d_cosim
instance next to the logic. A scratch deck with two ivlng instances stopped
with "This VVP simulation has already run and can not be reused" for the
second, because the shim holds a single libvvp simulation per process.

The behavioural TDC is therefore built from XSPICE digital primitives: the
REF edge passes 15 d_buffer delays of 200 ps plus (k - 7) steps and clocks a
d_dff on DIV delayed by 200 ps, whose inverted output is q[k]. Digital events
keep exact times, so the stand-in has no time-step jitter. The logic stays the
only d_cosim instance in every loop deck.
