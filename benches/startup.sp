NYALA bias start-up from zero current
* ----------------------------------------------------------------------------
* startup.sp  nyala_bias start-up on a supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and cell
* ----------------------------------------------------------------------------
* .op takes the dc value and the transient takes the ramp.
vsup  sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup  sup vdd 1

xbias vbp vbpc vbnc vbn vdd 0 nyala_bias

* gates of two OTAs on every line
cln   vbn  0   1p
clnc  vbnc 0   1p
clp   vbp  vdd 1p
clpc  vbpc vdd 1p

* ----------------------------------------------------------------------------
* Unit replicas at the OTA output level
* ----------------------------------------------------------------------------
* The PMOS replicas take a supply of their own so that idd counts the cell only.
vrep  rep 0 {vdd}
vnout nout 0 0.55
vpout pout 0 0.55
xrn   nsink vbn  0     0   sg13_lv_nmos w=2u l=1u   ng=1
xrnc  nout  vbnc nsink 0   sg13_lv_nmos w=2u l=0.5u ng=1
xrp   psrc  vbp  rep   rep sg13_lv_pmos w=6u l=1u   ng=1
xrpc  pout  vbpc psrc  rep sg13_lv_pmos w=6u l=0.5u ng=1

* typical operating point, only a guide for .op
.nodeset v(vbn)=0.37 v(vbp)=0.72 v(vbnc)=0.64 v(vbpc)=0.43

.options reltol=1e-4 num_threads=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference operating point
* ----------------------------------------------------------------------------
* A released injector sits near Vgs = -0.35 V and carries only leakage, so this
* .op stands for the core with its start-up branch removed; the post script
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
* uic starts every node at 0 V with the supply, which is the zero-current state.
* Core current is the drop across R1, and injector current the drops across
* RSI1 and RSI2, which are drawn equal to R1.
tran 10n 30u uic
let inject = v(xbias.ns1) - v(vbn) + v(xbias.ns2) - v(vbnc)
wrdata startup_tran.dat v(vdd) v(xbias.nr) inject
.endc

.end
