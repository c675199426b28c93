* pq_inmirror copy error at 48 uA, one mismatch sample a run
.param iref=16u

* supplies, the blocks under test on their own rail
Vdut VDDT 0 {vdd}
Vbench VDDB 0 {vdd}

* reference and input, bench sources with real impedance
Iref VDDB IREF {iref}
Rref IREF 0 20meg
Cref IREF 0 0.5p
Iin 0 IIN 48u
Rin IIN 0 20meg
Cin IIN 0 0.5p

* input selected
Vcal CALSEL 0 0
Vcalb CALSELB 0 {vdd}

.include inmirror_fixture.sp

.control
set num_threads=1
save i(vl1) i(vl2) i(vl3) i(vlr)

* A short transient after the operating point shows that the copies have settled.
tran 0.1n 200n 0 1n
meas tran c1a find i(vl1) at=100n
meas tran c1b find i(vl1) at=200n
let drift_ua = abs(c1b - c1a) * 1e6
echo copy_drift_ua = $&drift_ua

* copy error, the largest of the four copies against 48 + 4 uA
let last = length(time) - 1
let errs = vector(4)
let errs[0] = -i(vl1)[last] - 52u
let errs[1] = -i(vl2)[last] - 52u
let errs[2] = -i(vl3)[last] - 52u
let errs[3] = -i(vlr)[last] - 52u
let big = vecmax(abs(errs))
let cerr = errs[0]
let ix = 0
while ix < 4
  if abs(errs[ix]) ge big
    let cerr = errs[ix]
  end
  let ix = ix + 1
end
let cerr_ua = cerr * 1e6
echo copy_error_ua = $&cerr_ua
let cerr_abs_ua = abs(cerr) * 1e6
echo copy_error_abs_ua = $&cerr_abs_ua
.endc
.end
