ring_vco band and tuning table
* overlap of codes k and k+1: (f_k(vhigh) - f_k+1(vlow)) / f_k+1(vlow) * 100, smallest over k = 0..30
* vlow = 0.20 V, vhigh = vdd - 0.20 V; every run starts from zero (uic), en rising at 0.1 ns
* uic: with the ring disabled at ss and 0 C the starving stacks' inner nodes defeat the operating point
* one run a code: 4 periods counted at vlow from the second edge after 0.7 ns, 4 at vhigh after 0.4 ns for the bias to settle
.param code=0 tstep=1n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

vdd vdd 0 {vdd}
ven en 0 pwl 0 0 0.1n 0 0.12n {vdd}
vctl vctrl 0 pwl 0 0.2 {tstep} 0.2 {tstep+20p} {vdd-0.2}
vb4 band4 0 {b4*vdd}
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}

xring vdd 0 en vctrl band4 band3 band2 band1 band0 ro ring_vco
xdiv vdd 0 ro qi qq quad_div

cw0 ro 0 {0.15f*wire}
cw1 qi 0 {0.15f*wire}
cw2 qq 0 {0.15f*wire}
cw3 vctrl 0 {0.15f*wire}
cw4 en 0 {0.15f*wire}
cw5 band4 0 {0.15f*wire}
cw6 band3 0 {0.15f*wire}
cw7 band2 0 {0.15f*wire}
cw8 band1 0 {0.15f*wire}
cw9 band0 0 {0.15f*wire}

.options method=trap
.control
setplot const
let vh = 0
let fl = vector(32)*0
let fh = vector(32)*0
let bad = 0
let tlow = 0
let thigh = 0
let tmax = 0
let ts = 0
let td = 0
let tstop = 0
let fa = 0
let fb = 0
let ov = 1e9
let st = 0
let o = 0
let s = 0
let k = 0

* code 0 at vlow alone gives the first period estimate
* steps above 2.5 ps stall at the starving stacks' inner nodes
alterparam tstep = 100n
reset
tran 2.5p 5n 0 2.5p uic > /dev/null
let vsup = v(vdd)
let vh = vsup[length(vsup)-1]/2
meas tran ta when v(ro)=$&vh rise=1 td=0.5n > /dev/null
meas tran tb when v(ro)=$&vh rise=5 td=0.5n > /dev/null
let tlow = (tb - ta)/4
let thigh = tlow
destroy all

* step time and run length from the previous code's periods, with 25% margin
while k < 32
  let tmax = thigh/60
  if tmax > 2.5e-12
    let tmax = 2.5e-12
  end
  let ts = 0.7e-9 + 7*tlow*1.25
  let td = ts + 0.4e-9
  let tstop = td + 6*thigh*1.25
  alterparam code = $&k
  alterparam tstep = $&ts
  reset
  tran $&tmax $&tstop 0 $&tmax uic > /dev/null
  meas tran ta when v(ro)=$&vh rise=2 td=0.7n > /dev/null
  meas tran tb when v(ro)=$&vh rise=6 td=0.7n > /dev/null
  meas tran tc when v(ro)=$&vh rise=1 td=$&td > /dev/null
  meas tran te when v(ro)=$&vh rise=5 td=$&td > /dev/null
  if tb > ts
    let bad = bad + 1
  end
  let tlow = (tb - ta)/4
  let thigh = (te - tc)/4
  let fl[k] = 1e-9/tlow
  let fh[k] = 1e-9/thigh
  let fa = fl[k]
  let fb = fh[k]
  echo band $&k vlow $&fa vhigh $&fb GHz
  destroy all
  let k = k + 1
end

let k = 0
while k < 31
  let o = (fh[k] - fl[k+1])/fl[k+1]*100
  if o < ov
    let ov = o
  end
  let s = abs(fl[k+1]/fl[k] - 1)*100
  if s > st
    let st = s
  end
  let k = k + 1
end
echo largest step $&st pct, vlow windows past the step $&bad
let fa = fl[0]
let fb = fh[31]
echo fmin_ghz = $&fa
echo fmax_ghz = $&fb
echo overlap_pct = $&ov
.endc
.end
