comparator_offset: trip point of eight comparator copies on a slow ramp
* ============================================================================
* comparator_offset.sp: comparator offset from a slow input ramp
* ============================================================================

.include hdr.spice
.include ../../../cells/comparator.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param start   = 0.14   $ differential input at t = 0
.param slope   = 0.05e6 $ V/s, 1 mV per clock period
.param period  = 20n
.param first   = 10n    $ first rising clock edge

* ----------------------------------------------------------------------------
* Supply, clock and thresholds
* ----------------------------------------------------------------------------

vsupply  vdd    0  {vdd}
vclock   sclk   0  pulse(0 {vdd} {first} 0.25n 0.25n {period/2-0.25n} {period})
rclock   sclk   clk  50
vt5      t5     0  {vdd/2+0.1}
vt3      t3     0  {vdd/2-0.1}

* ----------------------------------------------------------------------------
* Input ramp
* ----------------------------------------------------------------------------

* Each copy sees the inputs through 50 ohm and the sampler bottom plates,
* and the thresholds through the ladder tap resistance, so kickback is
* part of the trip point.
vinp     sinp   0  pwl(0 {vdd/2+start/2} 2.5u {vdd/2+(start+slope*2.5u)/2})
vinn     sinn   0  pwl(0 {vdd/2-start/2} 2.5u {vdd/2-(start+slope*2.5u)/2})

* ----------------------------------------------------------------------------
* Source impedances
* ----------------------------------------------------------------------------

rinp1   sinp  inp1   50
rinn1   sinn  inn1   50
rrefp1  t5    refp1  9.4k
rrefn1  t3    refn1  9.4k
rinp2   sinp  inp2   50
rinn2   sinn  inn2   50
rrefp2  t5    refp2  9.4k
rrefn2  t3    refn2  9.4k
rinp3   sinp  inp3   50
rinn3   sinn  inn3   50
rrefp3  t5    refp3  9.4k
rrefn3  t3    refn3  9.4k
rinp4   sinp  inp4   50
rinn4   sinn  inn4   50
rrefp4  t5    refp4  9.4k
rrefn4  t3    refn4  9.4k
rinp5   sinp  inp5   50
rinn5   sinn  inn5   50
rrefp5  t5    refp5  9.4k
rrefn5  t3    refn5  9.4k
rinp6   sinp  inp6   50
rinn6   sinn  inn6   50
rrefp6  t5    refp6  9.4k
rrefn6  t3    refn6  9.4k
rinp7   sinp  inp7   50
rinn7   sinn  inn7   50
rrefp7  t5    refp7  9.4k
rrefn7  t3    refn7  9.4k
rinp8   sinp  inp8   50
rinn8   sinn  inn8   50
rrefp8  t5    refp8  9.4k
rrefn8  t3    refn8  9.4k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

cinp1   inp1   0  2p
cinn1   inn1   0  2p
crefp1  refp1  0  20f
crefn1  refn1  0  20f
cinp2   inp2   0  2p
cinn2   inn2   0  2p
crefp2  refp2  0  20f
crefn2  refn2  0  20f
cinp3   inp3   0  2p
cinn3   inn3   0  2p
crefp3  refp3  0  20f
crefn3  refn3  0  20f
cinp4   inp4   0  2p
cinn4   inn4   0  2p
crefp4  refp4  0  20f
crefn4  refn4  0  20f
cinp5   inp5   0  2p
cinn5   inn5   0  2p
crefp5  refp5  0  20f
crefn5  refn5  0  20f
cinp6   inp6   0  2p
cinn6   inn6   0  2p
crefp6  refp6  0  20f
crefn6  refn6  0  20f
cinp7   inp7   0  2p
cinn7   inn7   0  2p
crefp7  refp7  0  20f
crefn7  refn7  0  20f
cinp8   inp8   0  2p
cinn8   inn8   0  2p
crefp8  refp8  0  20f
crefn8  refn8  0  20f

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------

xcopy1  vdd  0  inp1  inn1  refp1  refn1  clk  q1  qb1  comparator
xcopy2  vdd  0  inp2  inn2  refp2  refn2  clk  q2  qb2  comparator
xcopy3  vdd  0  inp3  inn3  refp3  refn3  clk  q3  qb3  comparator
xcopy4  vdd  0  inp4  inn4  refp4  refn4  clk  q4  qb4  comparator
xcopy5  vdd  0  inp5  inn5  refp5  refn5  clk  q5  qb5  comparator
xcopy6  vdd  0  inp6  inn6  refp6  refn6  clk  q6  qb6  comparator
xcopy7  vdd  0  inp7  inn7  refp7  refn7  clk  q7  qb7  comparator
xcopy8  vdd  0  inp8  inn8  refp8  refn8  clk  q8  qb8  comparator

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* A copy trips at the first clock edge where the ramp lies above its own
* threshold, so the trip point is taken half a step below that edge and
* lands on whole millivolts.
.control
set num_threads=1
save v(vdd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
tran 0.1n 2.45u 0 0.2n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let offsets = vector(8) * 0
let index = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran trip$k when v(q$k)=$&half rise=1 td=15n
  let edge = floor((trip$k - 10n) / 20n) * 20n + 10n
  let offsets[index] = floor((0.14 + 0.05e6 * edge - 0.2 - 0.5e-3) * 1000 + 0.5)
  let value = offsets[index]
  echo offset_mv copy $k = $&value
  let index = index + 1
end

let average = mean(offsets)
let sigma = sqrt(mean((offsets - average) * (offsets - average)))
echo offset_mean_mv = $&average
echo offset_sigma_mv = $&sigma
let largest = vecmax(abs(offsets))
echo offset_max_mv = $&largest
.endc

.end
