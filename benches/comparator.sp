comparator offset search

.param vcm=0.55
.param vdiff=0

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* inputs through 10 kOhm
Vinp sp 0 {vcm+vdiff/2}
Vinn sn 0 {vcm-vdiff/2}
XRP sp inp vss rppd w=0.5e-6 l=19.3e-6 m=1 b=0
XRN sn inn vss rppd w=0.5e-6 l=19.3e-6 m=1 b=0

* strobe through a kit buffer
Vck ck 0 pulse(0 {vdd} 1u 2n 2n 3u 10u)
XBCK clk ck vdd vss sg13g2_buf_1

XDUT vdd vss inp inn clk out comparator

* logic input load
XBOUT outbuf out vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(out)

* search the threshold on the differential input
let low = -25e-3
let high = 25e-3
let step = 0
while step < 13
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 5n 6u 0 10n
  meas tran decided find v(out) at=5.9u
  if decided > 0.6
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc

.end
