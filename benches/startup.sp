NYALA bias start-up from zero current
* ----------------------------------------------------------------------------
* startup.sp  nyala_bias start-up under two OTA loads
* ----------------------------------------------------------------------------
.param tper=976.5625n tramp=1u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The references ramp with the supply, as on the chip, so that no switch
* junction is forward biased into a rail that is still at 0 V. The OTAs take
* a supply of their own, so that idd counts the bias cell only.
vsup  sup  0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup  sup  vdd  1
vsupl supl 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupl supl vddl 1

vcm0  vcm0 0 dc 0.55 pwl(0 0 {tramp} 0.55)
rcm   vcm0 vcm 100
ccm   vcm  0   100p
vcmx0 vcmx0 0 dc 0.30 pwl(0 0 {tramp} 0.30)
rcmx  vcmx0 vcmx 100
ccmx  vcmx 0   100p

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The OTAs are clocked, with two non-overlapping phases at 1.024 MHz, 1 ns
* edges and 10 ns gaps. The phases swing fully from the start of the ramp,
* which only drives switch gates. Both phases are on for the .op, because
* with every CMFB switch open the CMFB nodes float and the .op fails.
vp1   p10  0 dc {vdd} pulse(0 {vdd} 5n 1n 1n {tper/2-12n} {tper})
vp1b  p1b0 0 dc 0     pulse({vdd} 0 5n 1n 1n {tper/2-12n} {tper})
vp2   p20  0 dc {vdd} pulse(0 {vdd} {tper/2+5n} 1n 1n {tper/2-12n} {tper})
vp2b  p2b0 0 dc 0     pulse({vdd} 0 {tper/2+5n} 1n 1n {tper/2-12n} {tper})
rp1   p10  p1  50
rp1b  p1b0 p1b 50
rp2   p20  p2  50
rp2b  p2b0 p2b 50

* ----------------------------------------------------------------------------
* Bias cell and its two OTA loads
* ----------------------------------------------------------------------------
xbias vbp vbpc vbnc vbn vdd 0 nyala_bias

xota1 inp1 inn1 outp1 outn1 vcm p1 p1b p2 p2b vbp vbpc vbnc vbn vddl 0 nyala_ota
xota2 inp2 inn2 outp2 outn2 vcm p1 p1b p2 p2b vbp vbpc vbnc vbn vddl 0 nyala_ota

rinp1 vcmx inp1 1k
rinn1 vcmx inn1 1k
rinp2 vcmx inp2 1k
rinn2 vcmx inn2 1k

xlop1 outp1 vcmx cap_cmim w=25u l=25u
xlon1 outn1 vcmx cap_cmim w=25u l=25u
xlop2 outp2 vcmx cap_cmim w=25u l=25u
xlon2 outn2 vcmx cap_cmim w=25u l=25u

* ----------------------------------------------------------------------------
* Unit replicas at the OTA output level
* ----------------------------------------------------------------------------
* The PMOS replicas take a supply of their own, so that idd counts the cell only.
vrep  rep  0 dc {vdd} pwl(0 0 {tramp} {vdd})
vnout nout 0 dc 0.55  pwl(0 0 {tramp} 0.55)
vpout pout 0 dc 0.55  pwl(0 0 {tramp} 0.55)
xrn   nsink vbn  0     0   sg13_lv_nmos w=24u l=2u ng=6
xrnc  nout  vbnc nsink 0   sg13_lv_nmos w=64u l=1u ng=8
xrp   psrc  vbp  rep   rep sg13_lv_pmos w=48u l=2u ng=4
xrpc  pout  vbpc psrc  rep sg13_lv_pmos w=96u l=1u ng=8

* typical operating point, only a guide for .op
.nodeset v(vbn)=0.23 v(vbp)=0.81 v(vbnc)=0.36 v(vbpc)=0.66

.options reltol=1e-4 num_threads=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference operating point
* ----------------------------------------------------------------------------
* A released injector sits near Vgs = -0.35 V and carries only leakage, so this
* .op stands for the core with its start-up branch removed. The post script
* refuses the reference when the injectors carry 1% of the core current here.
op
let core_op   = v(xbias.nr)
let inject_op = v(xbias.ns1) - v(vbn) + v(xbias.ns2) - v(vbnc)
wrdata startup_op.dat core_op inject_op

let idd_ua        = -i(vsup) * 1e6
let iu_n_ua       = -i(vnout) * 1e6
let iu_p_ua       = i(vpout) * 1e6
let vds_sink_v    = v(nsink)
let vsd_src_v     = v(rep) - v(psrc)
let sink_margin_v = vds_sink_v - @n.xrn.nsg13_lv_nmos[vdss]
let src_margin_v  = vsd_src_v - @n.xrp.nsg13_lv_pmos[vdss]
print idd_ua iu_n_ua iu_p_ua vds_sink_v vsd_src_v sink_margin_v src_margin_v

* ----------------------------------------------------------------------------
* Supply ramp from zero current
* ----------------------------------------------------------------------------
* The transient solves its own initial point with the supplies and references
* at 0 V, which is the zero-current state. Do not add uic, because after the
* op above it starts from the biased solution and the cell never has to start.
* Core current is the drop across R1, and injector current the drops across
* RSI1 and RSI2, which are drawn equal to R1.
tran 10n 20u
let inject = v(xbias.ns1) - v(vbn) + v(xbias.ns2) - v(vbnc)
wrdata startup_tran.dat v(vdd) v(xbias.nr) inject v(p1)
.endc

.end
