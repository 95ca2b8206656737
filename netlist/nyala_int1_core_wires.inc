* ----------------------------------------------------------------------------
* nyala_int1_core_wires.inc  wire loads of the drawn core, for its schematic
* ----------------------------------------------------------------------------
* Placed inside the schematic copy of the core (build/nyala_int1_core_
* schematic.sp) for the benches that simulate the schematic. Rounded from the
* capacitance to vss of the core's first extraction.
xwap   ap         vss cparasitic c=285f
xwan   an         vss cparasitic c=285f
xwbp   bp         vss cparasitic c=410f
xwbn   bn         vss cparasitic c=410f
xwop   outp       vss cparasitic c=650f
xwon   outn       vss cparasitic c=650f
xwfp   xota.foldp vss cparasitic c=330f
xwfn   xota.foldn vss cparasitic c=330f
xwtail xota.tail  vss cparasitic c=100f
xwsp   xota.srcp  vss cparasitic c=100f
xwsn   xota.srcn  vss cparasitic c=100f
xwcmfb xota.cmfb  vss cparasitic c=50f
