* ota_gain: OTA open-loop gain over the differential output swing
* ----------------------------------------------------------------------------
* ota_gain.sp  OTA gain over its output swing, DC servo
* ----------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-10 abstol=1e-14 num_threads=1

* ----------------------------------------------------------------------------
* Supply, levels and bias
* ----------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vcm   vcm  0 0.55
vcmx  vcmx 0 0.30
xbias vbp vbpc vbnc vbn vdd 0 nyala_bias

* integration-phase state of the CMFB switches
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0

xota inp inn outp outn vcm p1 p1b p2 p2b vbp vbpc vbnc vbn vdd 0 nyala_ota

* ----------------------------------------------------------------------------
* DC servos
* ----------------------------------------------------------------------------
* The differential servo sets the input so that the output reaches the
* swept target. At DC the CMFB gate sees only capacitors, so a second servo
* drives it to hold the output common mode at vcm, as the switched
* capacitors do while clocked. Both are bench elements of the measurement.
vtarget target 0 0
bdiff   vid 0 v = 1e3*(v(outp)-v(outn)-v(target))
einp    inp vcmx vid 0 0.5
einn    inn vcmx vid 0 -0.5
bcm     xota.cmfb 0 v = 0.25 + 20*((v(outp)+v(outn))/2 - v(vcm))

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Each sweep starts at the balanced point, because Newton finds the stacks'
* edges only from a neighbouring solution.
.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
echo "cgg_input_f $&@n.xota.xm2.nsg13_lv_pmos[cgg]" > ota_gain_op.txt
dc vtarget 0 0.40 0.005
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata ota_gain_up.txt vod vid
dc vtarget 0 -0.40 -0.005
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata ota_gain_down.txt vod vid
.endc
.end
