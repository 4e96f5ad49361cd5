ring_vco band and tuning table
* overlap of codes k and k+1: (f_k(vhigh) - f_k+1(vlow)) / f_k+1(vlow) * 100, smallest over k = 0..30
* vlow = 0.20 V, vhigh = vdd - 0.20 V; every run starts from zero (uic), en rising at 0.1 ns
* uic: with the ring disabled at ss and 0 C the starving stacks' inner nodes defeat the operating point
* one run a code: 4 periods counted at vlow from the second edge after 0.7 ns, 4 at vhigh after 0.4 ns for the bias to settle
.param code=0 tstep=1n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

vdd vdd 0 {vdd}
ven en_i 0 pwl 0 {vdd} 0.1n {vdd} 0.12n 0
vctl vctrl 0 pwl 0 0.2 {tstep} 0.2 {tstep+20p} {vdd-0.2}
vb4 band4_i 0 {(1-b4)*vdd}
vb3 band3_i 0 {(1-b3)*vdd}
vb2 band2_i 0 {(1-b2)*vdd}
vb1 band1_i 0 {(1-b1)*vdd}
vb0 band0_i 0 {(1-b0)*vdd}

* controls through kit inverters from their complements: INVx1 is the drive of a kit flop's
* output, and a BUFx2 a control made the run half as long again
xbe 0 vdd en_i en INVx1_ASAP7_75t_R
xb4 0 vdd band4_i band4 INVx1_ASAP7_75t_R
xb3 0 vdd band3_i band3 INVx1_ASAP7_75t_R
xb2 0 vdd band2_i band2 INVx1_ASAP7_75t_R
xb1 0 vdd band1_i band1 INVx1_ASAP7_75t_R
xb0 0 vdd band0_i band0 INVx1_ASAP7_75t_R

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
cw10 en_i 0 {0.15f*wire}
cw11 band4_i 0 {0.15f*wire}
cw12 band3_i 0 {0.15f*wire}
cw13 band2_i 0 {0.15f*wire}
cw14 band1_i 0 {0.15f*wire}
cw15 band0_i 0 {0.15f*wire}

* abstol: trap rings in the kit cells' parasitic networks at a few pA, which a quiet driver
* never settles to the default 1 pA (with BUFx2 drivers, steps fell to fs after en rose)
.options method=trap abstol=1e-10
.control
setplot const
let vh = 0
let fl = vector(32)*0
let fh = vector(32)*0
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
let grow = 1
let ok = 0
let edges = 0

* code 0 at vlow alone gives the first period estimate
* steps above 2.5 ps stall at the starving stacks' inner nodes
alterparam tstep = 100n
reset
tran 2.5p 5n 0 2.5p uic > /dev/null
let vsup = v(vdd)
let vh = vsup[length(vsup)-1]/2
* a failed meas leaves its vector as it was, so each is cleared first and checked
let ta = 0
let tb = 0
meas tran ta when v(ro)=$&vh rise=1 td=0.5n > /dev/null
meas tran tb when v(ro)=$&vh rise=5 td=0.5n > /dev/null
if (ta le 0) or (tb le ta)
  echo band 0 gives no figures: no ring edges in the first run
  quit 1
end
let tlow = (tb - ta)/4
let thigh = tlow
destroy all

* step time and run length from the previous code's periods, with 25% margin; a code
* whose edges miss those windows runs again with windows twice and four times as long
while k < 32
  let tmax = thigh/60
  if tmax > 2.5e-12
    let tmax = 2.5e-12
  end
  let grow = 1
  let ok = 0
  while ok eq 0
    let ts = 0.7e-9 + 7*tlow*1.25*grow
    let td = ts + 0.4e-9
    let tstop = td + 6*thigh*1.25*grow
    alterparam code = $&k
    alterparam tstep = $&ts
    reset
    tran $&tmax $&tstop 0 $&tmax uic > /dev/null
    let ta = 0
    let tb = 0
    let tc = 0
    let te = 0
    meas tran ta when v(ro)=$&vh rise=2 td=0.7n > /dev/null
    meas tran tb when v(ro)=$&vh rise=6 td=0.7n > /dev/null
    meas tran tc when v(ro)=$&vh rise=1 td=$&td > /dev/null
    meas tran te when v(ro)=$&vh rise=5 td=$&td > /dev/null
    let edges = (ta gt 0) and (tb gt ta) and (tc gt 0) and (te gt tc)
    let ok = edges and (tb le ts)
    if ok eq 0
      if grow ge 4
        if edges eq 0
          echo band $&k gives no figures: the ring stops or misses its edges
        else
          echo band $&k gives no figures: its vlow window runs past the control step
        end
        quit 1
      end
      let grow = grow*2
      destroy all
    end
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
echo largest step $&st pct
let fa = fl[0]
let fb = fh[31]
echo fmin_ghz = $&fa
echo fmax_ghz = $&fb
echo overlap_pct = $&ov
.endc
.end
