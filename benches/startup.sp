* pewbaseband start-up from a 1 us supply ramp

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../chain/bb_chain.spice
.param vdd=1.2

* supply, reference and digital levels ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
vhigh high 0 pwl(0 0 1u {vdd})

* input at the LNA's common mode, which follows the supply
vcmin cmin 0 pwl(0 0 1u {vdd/2})
rsp cmin inp 50
rsn cmin inn 50

* hold the gain register in reset through the ramp, then load code 4 (24 dB) on one strobe
vreset_n dreset_n 0 pwl(0 0 1.2u 0 1.201u {vdd})
vload dload 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.35u {vdd} 1.351u 0)
rreset_n dreset_n reset_n 1k
rload dload load 1k

* gain code 4 (24 dB), trim codes 13
rgain2 high gain2 1k
rgain1 0 gain1 1k
rgain0 0 gain0 1k
rt14 0 trim1_4 1k
rt13 high trim1_3 1k
rt12 high trim1_2 1k
rt11 0 trim1_1 1k
rt10 high trim1_0 1k
rt24 0 trim2_4 1k
rt23 high trim2_3 1k
rt22 high trim2_2 1k
rt21 0 trim2_1 1k
rt20 high trim2_0 1k

* offset loop closed from the start
rdcoc high dcoc_en 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn iref gain2 gain1 gain0 load reset_n trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dcoc_en bb_chain

.control
tran 5n 11u uic

* each op-amp's output common mode against its own reference, 10 us after the ramp
let cm_bq1_first = abs((v(xdut.xbq1.b1p)+v(xdut.xbq1.b1n))/2-v(xdut.vcm1))*1e3
let cm_bq1_second = abs((v(xdut.bq1p)+v(xdut.bq1n))/2-v(xdut.vcm1))*1e3
let cm_pga = abs((v(xdut.pgap)+v(xdut.pgan))/2-v(xdut.vcm1))*1e3
let cm_bq2_first = abs((v(xdut.xbq2.b1p)+v(xdut.xbq2.b1n))/2-v(xdut.vcm1))*1e3
let cm_bq2_second = abs((v(outp)+v(outn))/2-v(xdut.vcm2))*1e3
let cm_dcoc = abs((v(xdut.dcp)+v(xdut.dcn))/2-v(xdut.vcm1))*1e3
meas tran first find cm_bq1_first at=11u
meas tran second find cm_bq1_second at=11u
meas tran pga find cm_pga at=11u
meas tran third find cm_bq2_first at=11u
meas tran fourth find cm_bq2_second at=11u
meas tran fifth find cm_dcoc at=11u
echo "cm_err_mv = $&first"
echo "cm_err_mv = $&second"
echo "cm_err_mv = $&pga"
echo "cm_err_mv = $&third"
echo "cm_err_mv = $&fourth"
echo "cm_err_mv = $&fifth"
.endc

.end
