* pewbaseband supply power at 24 dB, no signal

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../chain/bb_chain.spice
.param vdd=1.2

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* input held at the LNA's common mode
vcmin cmin 0 {vdd/2}
rsp cmin inp 50
rsn cmin inn 50

* reset the gain register, then load code 4 (24 dB) on one strobe
vreset_n dreset_n 0 pwl(0 0 20n 0 21n {vdd})
vload dload 0 pwl(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0)
rreset_n dreset_n reset_n 1k
rload dload load 1k

* gain code 4 (24 dB), trim codes 13
vgain2 dgain2 0 {vdd}
vgain1 dgain1 0 0
vgain0 dgain0 0 0
rgain2 dgain2 gain2 1k
rgain1 dgain1 gain1 1k
rgain0 dgain0 gain0 1k
vtrim4 dtrim4 0 0
vtrim3 dtrim3 0 {vdd}
vtrim2 dtrim2 0 {vdd}
vtrim1 dtrim1 0 0
vtrim0 dtrim0 0 {vdd}
rt14 dtrim4 trim1_4 1k
rt13 dtrim3 trim1_3 1k
rt12 dtrim2 trim1_2 1k
rt11 dtrim1 trim1_1 1k
rt10 dtrim0 trim1_0 1k
rt24 dtrim4 trim2_4 1k
rt23 dtrim3 trim2_3 1k
rt22 dtrim2 trim2_2 1k
rt21 dtrim1 trim2_1 1k
rt20 dtrim0 trim2_0 1k

* offset loop closed
vdcoc ddcoc 0 {vdd}
rdcoc ddcoc dcoc_en 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn iref gain2 gain1 gain0 load reset_n trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dcoc_en bb_chain

* take the idle current from a transient that starts from zero, settled after 4 us
.tran 10n 5u uic
.meas tran supply_ma avg par('-i(vdd)*1e3') from=4u to=5u
.meas tran power_mw param='supply_ma*vdd'
.meas tran tap_24db_v find v(xdut.sel4) at=5u

.end
