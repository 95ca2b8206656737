* rc: 1 kohm, 1 nF, 1 V source, capacitor held at 0 V by .ic for the operating point
* tests/test_mash_chunks.py runs it and reads the rc_tran.raw that it writes
v1 in 0 1
r1 in out 1k
c1 out 0 1n
.ic v(out)=0
.control
set filetype=binary
tran 0.2u 5u 0 0.2u
write rc_tran.raw
.endc
.end
