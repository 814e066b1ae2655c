haulfront turn-on bench: bias, levels and gain after en rises
* ------------------------------------------------------------------------------
* turnon.sp   Turn-on from an en edge with the supply up
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* en rises at 0.2 us in 1 ns, and a -30 dBm tone (20 mV EMF) starts 3 us later
.param ten   = 0.2u
.param ttone = {ten + 3u}
.csparam stop_time = {ten + 3u + 40n}

Vdd     vdd 0 {vdd}
Vhigh   high 0 {vdd}
Vedge   edge 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

* b: en high from the operating point, with the tone
Vtb     srcb 0 sin(0 20m 900e6 {ttone} 0 0)
Rsb     srcb rfinb 50
Renb    high enb 1k
Vmb     vdd supplyb 0
xb      rfinb rfoutb enb supplyb 0 0 hf_lna
Clb     rfoutb 0 0.5p
Rlb     rfoutb 0 1k

* c: en edge, with the tone. Until the tone starts this copy is the settling
* run, read for every bias line and level against copy b; a third copy for
* the settling alone cost 1 GB more of memory a corner. Each copy draws its
* supply through its own meter.
Vtc     srcc 0 sin(0 20m 900e6 {ttone} 0 0)
Rsc     srcc rfinc 50
Renc    edge enc 1k
Vmc     vdd supplyc 0
xc      rfinc rfoutc enc supplyc 0 0 hf_lna
Clc     rfoutc 0 0.5p
Rlc     rfoutc 0 1k

* Time-step clock. Its corners every 10 ps through the tone hold the solver to
* fine steps there, while the settling takes steps of up to 5 ns.
Vclock  clock 0 pwl(0 0 10p 1 20p 0) r=0 td={ttone}

.control
set filetype = ascii
save i(Vmc) v(xc.x) v(xc.y) v(xc.z) v(rfoutc) v(xc.vddb) v(xc.vbp) v(xc.vbb) v(xc.vb4) v(xc.vbn)
+ v(xc.xmatch.gp) v(xc.xcancel.gb) v(xc.xcancel.g3) v(xc.xoutbuf.g4) v(xc.xoutbuf.g5)
+ i(Vmb) v(xb.x) v(xb.y) v(xb.z) v(rfoutb) v(xb.vddb) v(xb.vbp) v(xb.vbb) v(xb.vb4) v(xb.vbn)
+ v(xb.xmatch.gp) v(xb.xcancel.gb) v(xb.xcancel.g3) v(xb.xoutbuf.g4) v(xb.xoutbuf.g5)
+ v(rfinb) v(rfinc)
tran 10p $&stop_time 0 5n
write turnon.raw
.endc
.end
