matched attenuator noise
* ------------------------------------------------------------------------------
* attenuator.sp   3 dB pi attenuator noise at three temperatures
* ------------------------------------------------------------------------------

* The source and the termination are noiseless, so the input noise holds the
* attenuator alone and F = 1 + (L - 1) T / 290.
.param z0      = 50
.param loss    = 2
.param k       = {sqrt(loss)}
.param rshunt  = {z0 * (k + 1) / (k - 1)}
.param rseries = {z0 * (k * k - 1) / (2 * k)}

vs src 0   dc 0 ac 1
rs src in  {z0} noisy=0
r1 in  0   {rshunt}
r2 in  out {rseries}
r3 out 0   {rshunt}
rl out 0   {z0} noisy=0

.control
foreach celsius -40 16.85 85
  option temp=$celsius
  noise v(out) vs lin 1 100meg 100meg
  write attenuator_{$celsius}.raw noise1.all
  destroy all
end
.endc

.end
