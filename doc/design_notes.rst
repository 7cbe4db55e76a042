Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.

Simulation set-up
-----------------

One Icarus engine per ngspice process
   A deck with two d_cosim instances stopped with "This VVP simulation has already run and can
   not be reused", even with two copies of the compiled design. ngspice loads one Icarus engine
   per process. The calibrated-gain bench therefore runs its three channels under one wrapper
   module (``benches/lib/cal_three.sv``) that holds three calibrators.

Parameter expressions in a netlist .meas
   A netlist ``.meas`` whose threshold was a parameter expression made ngspice parse the deck a
   second time, and the co-simulation then refused to start again. The benches pass levels to
   their ``.control`` blocks with ``.csparam`` and measure there.
