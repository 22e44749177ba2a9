* pdh_dc
* =============================================================================
* pdh_dc.sp  static tracking, follow and buffer offsets over the input range
* =============================================================================
.option gmin=1e-15
.param vin = 0.45

vdd     vdd     0       {vdd}
vin     in      0       {vin}
iibt    ibt     0       1u
iibf    ibf     0       1u
vlck    lockout 0       0
vrst    reset   0       0
vnclr   nclr    0       0
vyclr   yclr    0       {vdd}
* Trigger held off by vref at the supply, so the tracking copy stays ready.
* Its operating point may settle on a held level: read the follow copy.
vreft   vreft   0       {vdd}
vreff   vreff   0       0.45

xtrk    vdd 0 in outt holdt nclr lockout reset vreft ibt pdh
xfol    vdd 0 in outf holdf yclr lockout reset vreff ibf pdh

.nodeset v(xtrk.rdy)=1.8 v(xtrk.rdyb)=0 v(xtrk.arm)=0 v(xtrk.armb)=1.8 v(xtrk.hq)=0 v(xtrk.hqb)=1.8 v(xtrk.dly)=1.8

.control
let lv = vector(12)
let lv[0] = 0.40
let lv[1] = 0.45
let lv[2] = 0.52
let lv[3] = 0.60
let lv[4] = 0.70
let lv[5] = 0.80
let lv[6] = 0.90
let lv[7] = 1.00
let lv[8] = 1.10
let lv[9] = 1.20
let lv[10] = 1.30
let lv[11] = 1.45
let fmin = 1e3
let fmax = -1e3
let bmin = 1e3
let bmax = -1e3
let k = 0
while k < 12
  let vv = lv[k]
  alter vin dc = $&vv
  op
  let trk_mv = (v(xtrk.h) - v(in))*1e3
  let fol_mv = (v(xfol.h) - v(in))*1e3
  let buf_mv = (v(outt) - v(xtrk.h))*1e3
  let sh_mv  = (v(xtrk.s) - v(xtrk.h))*1e3
  let wf_mv  = (v(xtrk.wf) - v(xtrk.h))*1e3
  echo "level $&vv: track $&trk_mv follow $&fol_mv buffer $&buf_mv s-h $&sh_mv wf-h $&wf_mv"
  if vv lt 1.46
    if fol_mv lt fmin
      let fmin = fol_mv
    end
    if fol_mv gt fmax
      let fmax = fol_mv
    end
    if buf_mv lt bmin
      let bmin = buf_mv
    end
    if buf_mv gt bmax
      let bmax = buf_mv
    end
  end
  let k = k + 1
end
let follow_span_mv = fmax - fmin
let buffer_span_mv = bmax - bmin
echo "follow_span_mv = $&follow_span_mv"
echo "buffer_span_mv = $&buffer_span_mv"
.endc
.end
