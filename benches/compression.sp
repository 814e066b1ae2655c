haulfront compression bench: one 900 MHz tone stepped in level
* ------------------------------------------------------------------------------
* compression.sp   Gain compression of one 900 MHz tone
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* ------------------------------------------------------------------------------
* Amplifier and loads
* ------------------------------------------------------------------------------

* The control loop sets the tone's amplitude before each run.
Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k
Vtone   src 0 sin(0 1m 900e6 0 0 0)
Rs      src rfin 50
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* ------------------------------------------------------------------------------
* Level steps
* ------------------------------------------------------------------------------

* Each level runs from the operating point, settles for 60 ns and is read
* over the last 20 ns (18 periods). Steps are 3 dB while the output swing is
* within 0.3 dB of the first level's, then 1 dB. The loop ends after 40
* levels, or once the swing has fallen 2 dB, which puts the fundamental past
* 1 dB down.
.control
set num_threads=1
set appendwrite
save v(src) v(rfin) v(rfout)

let pin       = -45
let count     = 0
let reference = 0
while count < 40
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vtone[sin] = [ 0 $&emf 900e6 0 0 0 ]
  tran 10p 80n 0 10p
  write compression.raw v(src) v(rfin) v(rfout)

  * output swing over the last 20 ns
  let late  = time ge 60n
  let swing = vecmax(v(rfout) - 10 * (1 - late)) - vecmin(v(rfout) + 10 * (1 - late))
  let gain  = db(swing / emf)
  if count = 0
    let reference = gain
  end
  echo level $&pin dBm swing gain $&gain dB
  if gain < reference - 2
    break
  end
  if gain > reference - 0.3
    let pin = pin + 3
  else
    let pin = pin + 1
  end
  let count = count + 1
end
.endc
.end
