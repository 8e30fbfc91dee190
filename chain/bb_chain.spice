* pewbaseband receive chain

.include ../build/ctrl/bb_ctrl.spice

.subckt bb_chain vdd vss inp inn outp outn iref gain2 gain1 gain0 load reset_n
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dcoc_en

* bias and common-mode references
xbias vdd vss iref ib1 ib2 ib3 ib4 ib5 vcm1 vcm2 ib6 bb_bias

* first biquad, Q 0.541, gain 2
xbq1 vdd vss inp inn bq1p bq1n vcm1 vcm1 ib1 ib2 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 dcp dcn bb_bq1

* programmable gain, 0 to 24 dB
xpga vdd vss bq1p bq1n pgap pgan vcm1 ib3 sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_pga

* second biquad, Q 1.307, gain 0.5, crossed at its input so that the chain does not invert
xbq2 vdd vss pgan pgap outp outn vcm1 vcm2 ib4 ib5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 bb_bq2

* offset loop, senses the output and corrects at BQ1's first summing nodes through its Rc
xdcoc vdd vss outp outn dcp dcn vcm1 vcm2 ib6 dcoc_en bb_dcoc

* gain register, loaded on the rising edge of load
xctrl vdd vss gain2 gain1 gain0 load reset_n sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_ctrl

.ends bb_chain
