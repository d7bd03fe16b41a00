trim of the filter centre over the dac codes
* The whole analog top sits here with its logic lines held, so bp and node A carry the latch preamplifier,
* the hold, the injector with its bias held off, and the wire estimates of the afe.
.include $ROOT/cells/afe.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vlogic logic 0 {vddd}
Rlogic logic vddd 1
Vcommon common 0 1.8
Rcommon common vcm 20

* reference current, proportional to absolute temperature
Breference 0 reference I=10u*(temper+273.15)/300.15
Rreference reference 0 10meg

Xafe in bp lp hp vcm reference code5 code4 code3 code2 code1 code0 idle idle idle idle logic logic idle decision
+ vdd vddd 0 afe

* logic lines as during the search and the held reference
* inj_en is high, so Rz is shorted as the search sees it. The injector's bias line is held at 0 V, so the
* enabled injector carries no current into node A. latch_en is high, as in the search, with phase b low.
* The hold has no DC path of its own with track low, so a high resistance puts the reference on vcm, and
* the latch's second stage inputs go to their storage level the same way.
Vidle idle 0 0
Vquiet xafe.iinj 0 0
Rheld xafe.reference vcm 1G
Rstored_p xafe.xlatch.sp xafe.xlatch.level 1G
Rstored_n xafe.xlatch.sn xafe.xlatch.level 1G

* transducer and load
Iecho vcm in dc 0 ac 1
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p

* DC path for the filter's loop
* lp and bp have no DC path but the filter's own loop through the dvcc and the ota, and Newton ran off on the
* drawn core without one. 1 GOhm to vcm moves centre, Q, peak and noise by under 0.05 % (make aid-check).
Rdc_lp lp vcm 1G
Rdc_bp bp vcm 1G

* Plain Newton from the zero start failed at every code at slow_cold and gmin stepping found each point,
* so the deck goes there first. That took a third off its time with the same centres to the last digit.
* Each gmin step gets 10 iterations before it is retried with a smaller change of gmin. That took a third
* off the iterations again at typical. At the four corners the range ends stayed the same to the printed
* digit and the largest step moved by at most 0.0002 %. At fast_cold five points then fail both kinds of
* gmin stepping and are found by source stepping.
.options noopiter itl2=10

* code bits
Vdrive5 drive5 0 0
Rdrive5 drive5 code5 1k
Vdrive4 drive4 0 0
Rdrive4 drive4 code4 1k
Vdrive3 drive3 0 0
Rdrive3 drive3 code3 1k
Vdrive2 drive2 0 0
Rdrive2 drive2 code2 1k
Vdrive1 drive1 0 0
Rdrive1 drive1 code1 1k
Vdrive0 drive0 0 0
Rdrive0 drive0 code0 1k

.control
set num_threads=1
save bp logic
op
set high = "$&v(logic)"
setplot const
let centre = vector(64)
let code = 0
while code < 64
  let rest = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = $high * floor(rest / weight)
    let rest = rest - weight * floor(rest / weight)
    let weight = weight / 2
    alter vdrive$&bit dc = $&level
    let bit = bit - 1
  end
  * 100 kHz points put the zero phase within 0.01 % by interpolation
  ac lin 101 2meg 12meg
  let phase = 180 / pi * cph(v(bp))
  let crossing = 0
  meas ac crossing when phase=0 fall=1
  set found = "$&crossing"
  setplot const
  if $found le 0
    echo "zero phase not found at code $&code"
    quit 1
  end
  let centre[code] = $found
  let code = code + 1
end

* bandwidth at the nominal code
alter vdrive5 dc = 0
alter vdrive4 dc = $high
alter vdrive3 dc = 0
alter vdrive2 dc = $high
alter vdrive1 dc = $high
alter vdrive0 dc = 0
ac dec 400 0.5meg 50meg
let gain = mag(v(bp))
let edge = vecmax(gain) / sqrt(2)
let lower = 0
let upper = 0
meas ac lower when gain=edge rise=1
meas ac upper when gain=edge fall=1
set lower = "$&lower"
set upper = "$&upper"
setplot const
if $lower le 0 or $upper le $lower
  echo "bandwidth not found at code 22"
  quit 1
end

* step and range
let step = 0
let code = 0
while code < 63
  let change = abs(centre[code + 1] - centre[code])
  if change > step
    let step = change
  end
  let code = code + 1
end
let step_pct = 100 * step / 5e6
let low_mhz = centre[0] / 1e6
let high_mhz = centre[63] / 1e6
let f22_mhz = centre[22] / 1e6
let q22 = centre[22] / ($upper - $lower)
echo "step_pct = $&step_pct"
echo "low_mhz = $&low_mhz"
echo "high_mhz = $&high_mhz"
echo "f22_mhz = $&f22_mhz"
echo "q22 = $&q22"
quit 0
.endc
.end
