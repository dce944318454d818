Design failures
===============

Each failure met while the macro was brought up, with its cause and the fix.

Sequencer latches that closed on their own data
   The run and fin latches were first written to load a constant 1, and Yosys turned
   them into latches whose data pin was their own gate signal. When the gate fell, the
   data fell with it and the latch could close on 0, so a finished cycle reopened while
   clk was still high. They now take ``~clear`` as data, which is high whenever they can
   open.

Trapezoidal ringing in the standard cells
   The first sequencer bench stopped with "timestep too small" on a latch's internal
   node, which rang between -0.2 V and 2.0 V. Every bench now runs with
   ``method=gear`` from the configuration's ``[spice]`` options.

A 20 ps step limit
   A ``.tran 10p`` line also sets the largest step to 10 ps. A 20 ns slice of the
   16 x 8 array took 58 s of analysis with it and 16.5 s with a 0.1 ns limit. Benches
   use ``.tran 0.1n`` and leave the step to the truncation error.
