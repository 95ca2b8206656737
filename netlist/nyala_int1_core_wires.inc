* ----------------------------------------------------------------------------
* nyala_int1_core_wires.inc  wire loads of the drawn core, for its schematic
* ----------------------------------------------------------------------------
* Placed inside the schematic copy of the core (build/nyala_int1_core_
* schematic.sp) for the benches that simulate the schematic. Rounded from the
* total capacitance of each net in the core's extraction, coupling included.
xwap   ap         vss cparasitic c=110f
xwan   an         vss cparasitic c=110f
xwbp   bp         vss cparasitic c=225f
xwbn   bn         vss cparasitic c=225f
xwop   outp       vss cparasitic c=360f
xwon   outn       vss cparasitic c=360f
xwfp   xota.foldp vss cparasitic c=115f
xwfn   xota.foldn vss cparasitic c=125f
xwtail xota.tail  vss cparasitic c=85f
xwsp   xota.srcp  vss cparasitic c=80f
xwsn   xota.srcn  vss cparasitic c=85f
xwcmfb xota.cmfb  vss cparasitic c=90f
