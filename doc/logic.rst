Gain register
=============

The PGA's switches are set by bb_ctrl (``rtl/bb_ctrl.sv``), a register of the decoded gain. The gain code on gain[2:0] is decoded into a one-hot tap select (sel), the PGA's compensation code (cc) and its lead capacitors (lead), and the decoded word is loaded into flip-flops on the rising edge of ``load``. Every select line therefore changes at one instant, and a code that settles on the gain pins ahead of the strobe never reaches the PGA half-set. The active-low ``reset_n`` clears the register asynchronously to the 0 dB code, so the state is known as soon as the supply is up and reset is released.

The register is synthesised with Yosys (``rtl/bb_ctrl_synth.ys``, ``make ctrl``) to 27 of the kit's standard cells, with 8 flip-flops of type sg13g2_dfrbpq_1. Bits that reset to 1 are stored inverted, with an inverter after the flip-flop. The lead bits are the same at every gain, so they are tied high and have no flip-flop. The chain (``chain/bb_chain.spice``) contains the register as its synthesised netlist at transistor level.

Pins
----

All pins take CMOS levels from 0 to vdd, and the register runs from the chain's supply.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - gain[2:0]
     - in
     - Gain code, sampled at the rising edge of load
   * - load
     - in
     - Load strobe, rising edge active, held low between gain changes
   * - reset_n
     - in
     - Asynchronous reset to 0 dB, active low
   * - sel[4:0]
     - out
     - PGA tap select, one-hot
   * - cc[2:0]
     - out
     - PGA compensation code
   * - lead[1:0]
     - out
     - PGA lead capacitors

On bb_chain the two new pins follow gain0, in the order ``gain2 gain1 gain0 load reset_n``.

Decode
------

.. list-table::
   :header-rows: 1

   * - gain
     - Gain (dB)
     - sel
     - cc
     - lead
   * - 0 (and reset)
     - 0
     - 00001
     - 111
     - 11
   * - 1
     - 6
     - 00010
     - 110
     - 11
   * - 2
     - 12
     - 00100
     - 100
     - 11
   * - 3
     - 18
     - 01000
     - 010
     - 11
   * - 4 to 7
     - 24
     - 10000
     - 010
     - 11

To change the gain, set gain[2:0] and then raise load. Hold reset_n low while the supply ramps, and release it before the first strobe.

Timing
------

load is a strobe that stays low between gain changes. The benches simulate the chain with the register only in runs that give load one edge per gain step, so a free-running clock on load (the ADC's 40 MHz, say) is outside what has been simulated. The flow times load as a 40 MHz clock, which bounds any strobe rate that you will use.

Set gain[2:0] at least 5 ns before the rising edge of load and keep it until 5 ns after. The register's own window is much narrower. An ngspice run of ``build/ctrl/bb_ctrl.spice`` alone at tt, from a deck written for this check and not kept in the project (pins through 1 kOhm with 1 ns edges, 50 fF on each output), with the edge of load swept across a change from code 4 to code 3, kept code 4 for edges up to 0.4 ns before the change and loaded code 3 for edges from 0.4 to 1.2 ns after it. An edge 0.2 ns after the change stored sel = 00000, with no tap selected, and held it until the next strobe, because sel4 follows gain2 directly while sel3 passes through two gates. Release reset_n at least 5 ns before the first strobe.

The constraints are in ``rtl/flow/bb_ctrl.sdc``.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock on load
     - 25 ns (40 MHz)
   * - Input delay of gain[2:0] and reset_n
     - 5 ns late, 0 ns early
   * - Output delay of sel, cc and lead
     - 5 ns
   * - Input driver and output load
     - sg13g2_buf_1, 50 fF
   * - Derate
     - 0.95 early, 1.05 late
   * - Library corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)

Testbench
---------

``benches/ctrl_tb.sv`` is a self-checking Icarus testbench around a reference model that builds each output from the gain step (the tap as a shifted one, the compensation from a list by step). ``benches/ctrl_sim.py`` compiles and runs it as the ctrl_sim bench of ``signoff/pewbaseband.toml``:

    signoff sim signoff/pewbaseband.toml ctrl_sim

The testbench starts with every input unknown, asserts and releases reset, and counts the unknown output bits after each step (x_after_reset). It then loads every code in ascending, descending, shuffled and neighbouring orders, 33 loads in all, with a reset between loads. At each load it checks that a new code on the gain pins leaves the outputs alone until the strobe, that the outputs follow the model after the strobe, and that a code change while load is high and the strobe's falling edge move nothing. A strobe while reset is asserted must be ignored. A monitor counts every output change that falls on neither a rising edge of load nor an assertion of reset. Each mismatch is printed and counted in fails. The script fails when iverilog or vvp is missing, the compile fails, a line of output is not understood, or the counts are missing or disagree with the printed errors.

Chain benches
-------------

A flip-flop has no defined state in a DC operating point, so the static benches (ac, noise, im3, stab, offset and the trim search) simulate the chain without its register and drive the PGA's control nets through 1 kOhm at the levels that ``pewbb.testbench.decoded`` reads from the RTL's decode table. The function bench keeps the register. It holds reset_n low for 20 ns and then loads each gain code with a 50 ns strobe 100 ns after the code is set, all through 1 kOhm with 1 ns edges. The power and start-up decks reset the register and load code 4 in their transients, the start-up deck with reset held through the supply ramp.

Flow
----

``benches/ctrl_flow.py`` runs the stock OpenROAD flow for the ihp-sg13g2 platform in $FLOW_HOME on bb_ctrl, with ``rtl/flow/config.mk``, in a work folder under build/ (or the bench's own folder under signoff). The flow reads the RTL through the slang frontend and times both library corners (CORNERS = slow fast) with a hold margin of 0.1 ns. The die is 120 by 120 um, because the platform's TopMetal1 straps need a core wider than about 54 um. The clock tree's leaves hold at most 8 sinks, Liberty's fanout limit on IHP, and the fill cells exclude the decap cells. The script reads the worst setup and hold slack from the flow's final metrics, takes the corner of each from the paths of the final report, and reads the router's violation count from its metrics and its DRC report, which must agree. It fails when the flow fails or a report is missing or not understood. The flow's ``make lvs`` is not run, because it fails as installed.

The figures below come from ``signoff sim signoff/pewbaseband.toml ctrl_flow`` on commit 642c9e2. The flow took 58 s wall and 63 s of CPU time on one thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Limit
   * - Worst setup slack
     - 18.50 ns
     - slow
     - 0 or more
   * - Worst hold slack
     - 0.19 ns
     - fast
     - 0 or more
   * - Violations after detailed routing
     - 0
     -
     - 0
   * - Standard-cell area
     - 728 um2 (12% of the core)
     -
     -

The flow adds input and output buffers, a clock tree of three sg13g2_buf_4 and five delay cells on the inputs for hold. ctrl_sim runs the testbench twice, on the RTL and on the synthesised netlist that the chain simulates (``build/ctrl/bb_ctrl.v`` with the kit's Verilog cell models), and both read fails = 0 and x_after_reset = 0 (``signoff sim signoff/pewbaseband.toml ctrl_sim``, about 2 s). The flow's routed netlist, with its clock tree and hold buffers, is not simulated. The planted fault ``tests/faults/ctrl_cc_bit_order.patch`` swaps the compensation bits of code 2, and the testbench then counts 12 fails.
