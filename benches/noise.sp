* noise bench: first integrator sampled noise in both frozen phases
* ----------------------------------------------------------------------------
* noise.sp  first integrator noise, frozen phases
* ----------------------------------------------------------------------------
.include $ROOT/build/nyala_int1_core_schematic.sp
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 num_threads=1

* ----------------------------------------------------------------------------
* Held input and DAC bit
* ----------------------------------------------------------------------------
* A differential input of 0.5 V against y1 = 1 holds the output near the
* initial condition, so the frozen phases see a mid-swing integrator.
vid  vid 0 dc 0.5 ac 1
einp inp0 vcm0 vid 0 0.5
einn inn0 vcm0 vid 0 -0.5
rinp inp0 inp 1k
rinn inn0 inn 1k

rhi yhi vdd 1k
rlo ylo 0 1k
xsel2p yhi ylo p2d p2db d2pp d2pn vdd 0 nyala_dacsel
xsel2n ylo yhi p2d p2db d2np d2nn vdd 0 nyala_dacsel
xsel1p yhi ylo p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n ylo yhi p1d p1db d1np d1nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
xint1 inp inn outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd 0 nyala_int1_core_schematic

* int2's V1 input with its summing and OTA input nodes held at vcmx
xload outp outn vcmx vcmx vcmx vcmx vcm vcmx p1 p1d p1db p2 p2d p2db vdd 0
+ nyala_int2_input
xwoutp outp 0 cparasitic c=60f
xwoutn outn 0 cparasitic c=60f

* ----------------------------------------------------------------------------
* DC replicas of the loop capacitors
* ----------------------------------------------------------------------------
* A noiseless resistor in series with a source across each capacitor of the
* OTA loops (Cf2, Cf, Cc, CMFB sense) closes the loops at DC in a frozen
* phase. The resistors are 1e15 ohm in the clocked transient and are lowered
* for the frozen phases, to 1 Mohm on the differential loop capacitors and
* 100 Mohm on the CMFB sense capacitors. A 1 Tohm anchor does not work: gate
* leakage of 30 to 60 pA at 85 C into node a and the CMFB node drops tens of
* volts across it, and the shot noise of that leakage, integrated on the
* frozen nodes, would dominate the spectra below 100 Hz. The switched
* capacitors tie these nodes through about 330 kohm in the clocked circuit.
rrep_cf2p xint1.cf2p      nrep_cf2p 1e15 noisy=0
rrep_cf2n xint1.cf2n      nrep_cf2n 1e15 noisy=0
rrep_cfp  xint1.bp        nrep_cfp  1e15 noisy=0
rrep_cfn  xint1.bn        nrep_cfn  1e15 noisy=0
rrep_ccp  xint1.ap        nrep_ccp  1e15 noisy=0
rrep_ccn  xint1.an        nrep_ccn  1e15 noisy=0
rrep_c1p  xint1.xota.cmfb nrep_c1p  1e15 noisy=0
rrep_c1n  xint1.xota.cmfb nrep_c1n  1e15 noisy=0
vrep_cf2p nrep_cf2p outp       0
vrep_cf2n nrep_cf2n outn       0
vrep_cfp  nrep_cfp  outp       0
vrep_cfn  nrep_cfn  outn       0
vrep_ccp  nrep_ccp  xint1.ccp  0
vrep_ccn  nrep_ccn  xint1.ccn  0
vrep_c1p  nrep_c1p  outp       0
vrep_c1n  nrep_c1n  outn       0

* ----------------------------------------------------------------------------
* Held-charge probes
* ----------------------------------------------------------------------------
* Unloaded controlled sources form the differential voltages across Cs, Cc
* and Cf, because .noise takes a single node pair as its output. They read
* the mean of the inner plates of a capacitor's cap_cmim units, behind their
* 55 mohm series resistors, whose white noise would otherwise keep the
* spectra from converging. The mean drops the currents that this noise
* drives round the parallel units. Cs has its top plate on csp2, the others
* on the OTA or summing node side.
*
* Referral to the input, per held state:
* pcs  Cs samples the input in phase 1, so its charge noise is input noise
*      one-to-one.
* pcc  Cc stores the OTA input error of phase 1, and phase 2 subtracts it
*      at the summing node, so it also maps one-to-one. The OTA noise of
*      phase 2 is a new, uncorrelated sample and adds in power.
* pp1  pcs minus pcc, the whole error that phase 1 leaves for phase 2.
* pcf  The charge on Cf after phase 2 steps by g1 = 1/3 per volt of input,
*      so its noise divides by g1. The noise left on node b is not
*      integrated and stays out.
bcsp pcs_half 0        v = v(xint1.csp1) - (v(xint1.xcsp_1.1)+v(xint1.xcsp_2.1)+v(xint1.xcsp_3.1)+v(xint1.xcsp_4.1))/4
bcsn pcs      pcs_half v = (v(xint1.xcsn_1.1)+v(xint1.xcsn_2.1)+v(xint1.xcsn_3.1)+v(xint1.xcsn_4.1))/4 - v(xint1.csn1)
bccp pcc_half 0        v = (v(xint1.xccp_1.1)+v(xint1.xccp_2.1)+v(xint1.xccp_3.1)+v(xint1.xccp_4.1))/4 - v(xint1.ccp)
bccn pcc      pcc_half v = v(xint1.ccn) - (v(xint1.xccn_1.1)+v(xint1.xccn_2.1)+v(xint1.xccn_3.1)+v(xint1.xccn_4.1))/4
bp1p pp1_half pcs      v = v(xint1.ccp) - (v(xint1.xccp_1.1)+v(xint1.xccp_2.1)+v(xint1.xccp_3.1)+v(xint1.xccp_4.1))/4
bp1n pp1      pp1_half v = (v(xint1.xccn_1.1)+v(xint1.xccn_2.1)+v(xint1.xccn_3.1)+v(xint1.xccn_4.1))/4 - v(xint1.ccn)
bcfp pcf_half 0        v = v(outp) - (v(xint1.xcfp_1.1)+v(xint1.xcfp_2.1)+v(xint1.xcfp_3.1)+v(xint1.xcfp_4.1)+v(xint1.xcfp_5.1)+v(xint1.xcfp_6.1)+v(xint1.xcfp_7.1)+v(xint1.xcfp_8.1)+v(xint1.xcfp_9.1)+v(xint1.xcfp_10.1)+v(xint1.xcfp_11.1)+v(xint1.xcfp_12.1))/12
bcfn pcf      pcf_half v = (v(xint1.xcfn_1.1)+v(xint1.xcfn_2.1)+v(xint1.xcfn_3.1)+v(xint1.xcfn_4.1)+v(xint1.xcfn_5.1)+v(xint1.xcfn_6.1)+v(xint1.xcfn_7.1)+v(xint1.xcfn_8.1)+v(xint1.xcfn_9.1)+v(xint1.xcfn_10.1)+v(xint1.xcfn_11.1)+v(xint1.xcfn_12.1))/12 - v(outn)

.ic v(xint1.xota.cmfb)=0.24 v(outp)=0.55 v(outn)=0.55 v(xint1.bp)=0.3 v(xint1.bn)=0.3
+ v(xint1.ap)=0.3 v(xint1.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Settled clocked transient
* ----------------------------------------------------------------------------
* Phase 1 ends just before clk falls at 29.5 periods, phase 2 just before
* clk rises at 29 periods.
let period = 976.5625n
let t_end1 = 29.5*period - 2n
let t_end2 = 29*period - 2n
tran 20n 29.0u
if length(time) < 100
  echo "error: clocked transient stopped early"
  quit 1
end
let vc_cf2p = v(xint1.cf2p) - v(outp)
let vc_cf2n = v(xint1.cf2n) - v(outn)
let vc_cfp  = v(xint1.bp) - v(outp)
let vc_cfn  = v(xint1.bn) - v(outn)
let vc_ccp  = v(xint1.ap) - v(xint1.ccp)
let vc_ccn  = v(xint1.an) - v(xint1.ccn)
let vc_c1p  = v(xint1.xota.cmfb) - v(outp)
let vc_c1n  = v(xint1.xota.cmfb) - v(outn)
meas tran clk_high find v(clk0)    at=t_end1
meas tran p1_cf2p  find vc_cf2p    at=t_end1
meas tran p1_cf2n  find vc_cf2n    at=t_end1
meas tran p1_cfp   find vc_cfp     at=t_end1
meas tran p1_cfn   find vc_cfn     at=t_end1
meas tran p1_ccp   find vc_ccp     at=t_end1
meas tran p1_ccn   find vc_ccn     at=t_end1
meas tran p1_c1p   find vc_c1p     at=t_end1
meas tran p1_c1n   find vc_c1n     at=t_end1
meas tran p1_outp  find v(outp)    at=t_end1
meas tran p1_outn  find v(outn)    at=t_end1
meas tran p2_cf2p  find vc_cf2p    at=t_end2
meas tran p2_cf2n  find vc_cf2n    at=t_end2
meas tran p2_cfp   find vc_cfp     at=t_end2
meas tran p2_cfn   find vc_cfn     at=t_end2
meas tran p2_ccp   find vc_ccp     at=t_end2
meas tran p2_ccn   find vc_ccn     at=t_end2
meas tran p2_c1p   find vc_c1p     at=t_end2
meas tran p2_c1n   find vc_c1n     at=t_end2
meas tran p2_outp  find v(outp)    at=t_end2
meas tran p2_outn  find v(outn)    at=t_end2
let p1_ocm = (p1_outp + p1_outn)/2
let p2_ocm = (p2_outp + p2_outn)/2
set clk_level = "$&clk_high"

alter rrep_cf2p = 1e6
alter rrep_cf2n = 1e6
alter rrep_cfp  = 1e6
alter rrep_cfn  = 1e6
alter rrep_ccp  = 1e6
alter rrep_ccn  = 1e6
alter rrep_c1p  = 1e8
alter rrep_c1n  = 1e8

* ----------------------------------------------------------------------------
* Phase 1 frozen, clk held high
* ----------------------------------------------------------------------------
alter @vclk0[pulse] = [ $clk_level $clk_level 0 1n 1n 1 2 ]
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  alter vrep_$cap dc = tran1.p1_$cap
end

* Two passes move each source by its replica's leakage drop, so the
* capacitor voltages of the operating point match the transient's.
op
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  let v_rep = tran1.p1_$cap - vrep_{$cap}#branch * @rrep_{$cap}[resistance]
  alter vrep_$cap dc = v_rep
end
op
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  let v_rep = tran1.p1_$cap - vrep_{$cap}#branch * @rrep_{$cap}[resistance]
  alter vrep_$cap dc = v_rep
end
op
let cm_error = 1000 * ((v(outp) + v(outn))/2 - tran1.p1_ocm)
echo "cm_error_p1_mv $&cm_error" > op_check.txt

noise v(pcs) vid dec 20 1 100g
setplot previous
wrdata noise_cs.txt onoise_spectrum
noise v(pcc) vid dec 20 1 100g
setplot previous
wrdata noise_cc.txt onoise_spectrum
noise v(pp1) vid dec 20 1 100g
setplot previous
wrdata noise_p1.txt onoise_spectrum

* ----------------------------------------------------------------------------
* Phase 2 frozen, clk held low
* ----------------------------------------------------------------------------
alter @vclk0[pulse] = [ 0 0 0 1n 1n 1 2 ]
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  alter vrep_$cap dc = tran1.p2_$cap
end

op
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  let v_rep = tran1.p2_$cap - vrep_{$cap}#branch * @rrep_{$cap}[resistance]
  alter vrep_$cap dc = v_rep
end
op
foreach cap cf2p cf2n cfp cfn ccp ccn c1p c1n
  let v_rep = tran1.p2_$cap - vrep_{$cap}#branch * @rrep_{$cap}[resistance]
  alter vrep_$cap dc = v_rep
end
op
let cm_error = 1000 * ((v(outp) + v(outn))/2 - tran1.p2_ocm)
echo "cm_error_p2_mv $&cm_error" >> op_check.txt

noise v(pcf) vid dec 20 1 100g
setplot previous
wrdata noise_p2.txt onoise_spectrum

* Below the replica corners the OTA is a follower in this phase, so the
* differential output carries the OTA input noise that CDS then shapes.
noise v(outp,outn) vid dec 20 1 100k
setplot previous
wrdata noise_ota.txt onoise_spectrum
.endc
.end
