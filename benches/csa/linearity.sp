csa linearity
* ----------------------------------------------------------------------------
* linearity.sp : shaper peaks of either charge sign, reset before each
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt to keep the operating point solvable.
.option rshunt=1e15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      {vdd}
VREF  vref  0      0.27
IB    vdd   ibias  1u

* ----------------------------------------------------------------------------
* Reset and charge sequence
* ----------------------------------------------------------------------------
* One cycle lasts 18 us. RST is high for exactly the 4 us minimum RST high
* time, the shaper settles for 10 us, and the charge arrives at 14 us.
VRST  rst   0      pulse({vdd} 0 4u 5n 5n 13.995u 18u)

* Each charge is a 20 ns pulse of Q / 20 ns, given first as electrons and
* then as holes. The charges run to 80 fC, past the largest electron range
* found at any corner or crossing (65 fC), so that the range is measured and
* not read off the end of the sweep. They are 5 fC apart from 30 fC up to
* resolve the range there.

* Electrons, drawn out of IN
IQ1   in    0      pulse(0 50n   14u   5n 5n 15n 1)
IQ5   in    0      pulse(0 250n  32u   5n 5n 15n 1)
IQ10  in    0      pulse(0 500n  50u   5n 5n 15n 1)
IQ20  in    0      pulse(0 1u    68u   5n 5n 15n 1)
IQ30  in    0      pulse(0 1.5u  86u   5n 5n 15n 1)
IQ35  in    0      pulse(0 1.75u 104u  5n 5n 15n 1)
IQ40  in    0      pulse(0 2u    122u  5n 5n 15n 1)
IQ45  in    0      pulse(0 2.25u 140u  5n 5n 15n 1)
IQ50  in    0      pulse(0 2.5u  158u  5n 5n 15n 1)
IQ55  in    0      pulse(0 2.75u 176u  5n 5n 15n 1)
IQ60  in    0      pulse(0 3u    194u  5n 5n 15n 1)
IQ65  in    0      pulse(0 3.25u 212u  5n 5n 15n 1)
IQ70  in    0      pulse(0 3.5u  230u  5n 5n 15n 1)
IQ80  in    0      pulse(0 4u    248u  5n 5n 15n 1)

* Holes, pushed into IN
IH1   0     in     pulse(0 50n   266u  5n 5n 15n 1)
IH5   0     in     pulse(0 250n  284u  5n 5n 15n 1)
IH10  0     in     pulse(0 500n  302u  5n 5n 15n 1)
IH20  0     in     pulse(0 1u    320u  5n 5n 15n 1)
IH30  0     in     pulse(0 1.5u  338u  5n 5n 15n 1)
IH35  0     in     pulse(0 1.75u 356u  5n 5n 15n 1)
IH40  0     in     pulse(0 2u    374u  5n 5n 15n 1)
IH45  0     in     pulse(0 2.25u 392u  5n 5n 15n 1)
IH50  0     in     pulse(0 2.5u  410u  5n 5n 15n 1)
IH55  0     in     pulse(0 2.75u 428u  5n 5n 15n 1)
IH60  0     in     pulse(0 3u    446u  5n 5n 15n 1)
IH65  0     in     pulse(0 3.25u 464u  5n 5n 15n 1)
IH70  0     in     pulse(0 3.5u  482u  5n 5n 15n 1)
IH80  0     in     pulse(0 4u    500u  5n 5n 15n 1)

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------
CDET  in    0      1p
COUT  out   0      0.5p

* The starting point is solved with IN and OUT held at VREF. Left free, the
* solver found operating points with IN far outside the rails, through the
* voltage terms of the xhigh_po resistor model.
.ic v(in)=0.27 v(out)=0.27

XDUT  in out vref ibias rst vdd 0 csa

* ----------------------------------------------------------------------------
* Ideal CR-RC2 shaper, tau = 0.5 us
* ----------------------------------------------------------------------------
ASHAPE out shaped shaper
.model shaper s_xfer(gain=1 num_coeff=[1 0] den_coeff=[1 3 3 1]
+                    int_ic=[0 0 0] denormalized_freq=2e6)

.control
set num_threads=1
* The time step is capped at 20 ns because the solver stalled on the charge
* edges at some corners when it was left free.
tran 2n 504u 0 20n

* OUT baseline before each charge, electrons
meas tran base_1fc         find v(out) at=13.9u
meas tran base_5fc         find v(out) at=31.9u
meas tran base_10fc        find v(out) at=49.9u
meas tran base_20fc        find v(out) at=67.9u
meas tran base_30fc        find v(out) at=85.9u
meas tran base_35fc        find v(out) at=103.9u
meas tran base_40fc        find v(out) at=121.9u
meas tran base_45fc        find v(out) at=139.9u
meas tran base_50fc        find v(out) at=157.9u
meas tran base_55fc        find v(out) at=175.9u
meas tran base_60fc        find v(out) at=193.9u
meas tran base_65fc        find v(out) at=211.9u
meas tran base_70fc        find v(out) at=229.9u
meas tran base_80fc        find v(out) at=247.9u

* Shaper output before each charge, electrons
meas tran rest_1fc         find v(shaped) at=13.99u
meas tran rest_5fc         find v(shaped) at=31.99u
meas tran rest_10fc        find v(shaped) at=49.99u
meas tran rest_20fc        find v(shaped) at=67.99u
meas tran rest_30fc        find v(shaped) at=85.99u
meas tran rest_35fc        find v(shaped) at=103.99u
meas tran rest_40fc        find v(shaped) at=121.99u
meas tran rest_45fc        find v(shaped) at=139.99u
meas tran rest_50fc        find v(shaped) at=157.99u
meas tran rest_55fc        find v(shaped) at=175.99u
meas tran rest_60fc        find v(shaped) at=193.99u
meas tran rest_65fc        find v(shaped) at=211.99u
meas tran rest_70fc        find v(shaped) at=229.99u
meas tran rest_80fc        find v(shaped) at=247.99u

* Shaper peaks, ending before the next reset, electrons
meas tran top_1fc          max v(shaped) from=14u   to=17.9u
meas tran top_5fc          max v(shaped) from=32u   to=35.9u
meas tran top_10fc         max v(shaped) from=50u   to=53.9u
meas tran top_20fc         max v(shaped) from=68u   to=71.9u
meas tran top_30fc         max v(shaped) from=86u   to=89.9u
meas tran top_35fc         max v(shaped) from=104u  to=107.9u
meas tran top_40fc         max v(shaped) from=122u  to=125.9u
meas tran top_45fc         max v(shaped) from=140u  to=143.9u
meas tran top_50fc         max v(shaped) from=158u  to=161.9u
meas tran top_55fc         max v(shaped) from=176u  to=179.9u
meas tran top_60fc         max v(shaped) from=194u  to=197.9u
meas tran top_65fc         max v(shaped) from=212u  to=215.9u
meas tran top_70fc         max v(shaped) from=230u  to=233.9u
meas tran top_80fc         max v(shaped) from=248u  to=251.9u

* OUT baseline before each charge, holes
meas tran hole_base_1fc    find v(out) at=265.9u
meas tran hole_base_5fc    find v(out) at=283.9u
meas tran hole_base_10fc   find v(out) at=301.9u
meas tran hole_base_20fc   find v(out) at=319.9u
meas tran hole_base_30fc   find v(out) at=337.9u
meas tran hole_base_35fc   find v(out) at=355.9u
meas tran hole_base_40fc   find v(out) at=373.9u
meas tran hole_base_45fc   find v(out) at=391.9u
meas tran hole_base_50fc   find v(out) at=409.9u
meas tran hole_base_55fc   find v(out) at=427.9u
meas tran hole_base_60fc   find v(out) at=445.9u
meas tran hole_base_65fc   find v(out) at=463.9u
meas tran hole_base_70fc   find v(out) at=481.9u
meas tran hole_base_80fc   find v(out) at=499.9u

* Shaper output before each charge, holes
meas tran hole_rest_1fc    find v(shaped) at=265.99u
meas tran hole_rest_5fc    find v(shaped) at=283.99u
meas tran hole_rest_10fc   find v(shaped) at=301.99u
meas tran hole_rest_20fc   find v(shaped) at=319.99u
meas tran hole_rest_30fc   find v(shaped) at=337.99u
meas tran hole_rest_35fc   find v(shaped) at=355.99u
meas tran hole_rest_40fc   find v(shaped) at=373.99u
meas tran hole_rest_45fc   find v(shaped) at=391.99u
meas tran hole_rest_50fc   find v(shaped) at=409.99u
meas tran hole_rest_55fc   find v(shaped) at=427.99u
meas tran hole_rest_60fc   find v(shaped) at=445.99u
meas tran hole_rest_65fc   find v(shaped) at=463.99u
meas tran hole_rest_70fc   find v(shaped) at=481.99u
meas tran hole_rest_80fc   find v(shaped) at=499.99u

* Shaper dips, ending before the next reset, holes
meas tran hole_low_1fc     min v(shaped) from=266u  to=269.9u
meas tran hole_low_5fc     min v(shaped) from=284u  to=287.9u
meas tran hole_low_10fc    min v(shaped) from=302u  to=305.9u
meas tran hole_low_20fc    min v(shaped) from=320u  to=323.9u
meas tran hole_low_30fc    min v(shaped) from=338u  to=341.9u
meas tran hole_low_35fc    min v(shaped) from=356u  to=359.9u
meas tran hole_low_40fc    min v(shaped) from=374u  to=377.9u
meas tran hole_low_45fc    min v(shaped) from=392u  to=395.9u
meas tran hole_low_50fc    min v(shaped) from=410u  to=413.9u
meas tran hole_low_55fc    min v(shaped) from=428u  to=431.9u
meas tran hole_low_60fc    min v(shaped) from=446u  to=449.9u
meas tran hole_low_65fc    min v(shaped) from=464u  to=467.9u
meas tran hole_low_70fc    min v(shaped) from=482u  to=485.9u
meas tran hole_low_80fc    min v(shaped) from=500u  to=503.9u

* Heights from the shaper's own baseline
let peak_1fc        = top_1fc   - rest_1fc
let peak_5fc        = top_5fc   - rest_5fc
let peak_10fc       = top_10fc  - rest_10fc
let peak_20fc       = top_20fc  - rest_20fc
let peak_30fc       = top_30fc  - rest_30fc
let peak_35fc       = top_35fc  - rest_35fc
let peak_40fc       = top_40fc  - rest_40fc
let peak_45fc       = top_45fc  - rest_45fc
let peak_50fc       = top_50fc  - rest_50fc
let peak_55fc       = top_55fc  - rest_55fc
let peak_60fc       = top_60fc  - rest_60fc
let peak_65fc       = top_65fc  - rest_65fc
let peak_70fc       = top_70fc  - rest_70fc
let peak_80fc       = top_80fc  - rest_80fc

let hole_peak_1fc   = hole_rest_1fc  - hole_low_1fc
let hole_peak_5fc   = hole_rest_5fc  - hole_low_5fc
let hole_peak_10fc  = hole_rest_10fc - hole_low_10fc
let hole_peak_20fc  = hole_rest_20fc - hole_low_20fc
let hole_peak_30fc  = hole_rest_30fc - hole_low_30fc
let hole_peak_35fc  = hole_rest_35fc - hole_low_35fc
let hole_peak_40fc  = hole_rest_40fc - hole_low_40fc
let hole_peak_45fc  = hole_rest_45fc - hole_low_45fc
let hole_peak_50fc  = hole_rest_50fc - hole_low_50fc
let hole_peak_55fc  = hole_rest_55fc - hole_low_55fc
let hole_peak_60fc  = hole_rest_60fc - hole_low_60fc
let hole_peak_65fc  = hole_rest_65fc - hole_low_65fc
let hole_peak_70fc  = hole_rest_70fc - hole_low_70fc
let hole_peak_80fc  = hole_rest_80fc - hole_low_80fc

print peak_1fc
print peak_5fc
print peak_10fc
print peak_20fc
print peak_30fc
print peak_35fc
print peak_40fc
print peak_45fc
print peak_50fc
print peak_55fc
print peak_60fc
print peak_65fc
print peak_70fc
print peak_80fc

print hole_peak_1fc
print hole_peak_5fc
print hole_peak_10fc
print hole_peak_20fc
print hole_peak_30fc
print hole_peak_35fc
print hole_peak_40fc
print hole_peak_45fc
print hole_peak_50fc
print hole_peak_55fc
print hole_peak_60fc
print hole_peak_65fc
print hole_peak_70fc
print hole_peak_80fc
.endc
.end
