# Design failures

Each entry is a failure met while building Horvan, with its cause and the fix that went in.

## The logic saw extra clock edges and lost a conversion step

The first whole-converter run at tt with VIN = 0.75 V gave code 640 instead of 768, and one frame was 11 clocks long. A VCD from the RTL inside ngspice showed CLK going 0 to X to 1 at one edge, and Verilog counts both 0 to X and X to 1 as rising edges. The adc_bridge gives X whenever a time point falls between its two thresholds. The input bridges now have one threshold at half of DVDD.

## A 47-bit cosimulation port hung ngspice

With the state machine's outputs on one 47-bit port, ngspice sat at full CPU even for a 50 ns run. The Icarus shim of d_cosim passes at most 32 bits a port. The wrapper now splits the outputs into a 23-bit and a 24-bit port, with the bits in the same order.

## The cosimulation vectors were wired least significant bit first

The first top level listed din[0] and dout[0] first. The shim maps the first node to the most significant bit, so the clock drove CMPQ and reset never released. Both vectors are now listed from the most significant bit down.

## Logic outputs arrived 1 ns late

d_cosim has its own output delay, 1 ns by default, on top of the bridges. Every deck now gives the model delay=10p.

## The whole converter took 12 s of CPU a clock

The first conversion bench ran 3.4 minutes for 17 clocks. Half of that went into a failed operating point (the top plates float until the logic runs), and most of the rest into a transient step held small because XSPICE cuts trtol to 1 whenever A devices are present. The decks now start the transient with uic, since the logic holds reset for 20 ns while everything settles, and the options give xtrtol=7. The same conversion, 768 at VIN = 0.75 V, came out of both settings; the run took 66 s instead of 119 s.
