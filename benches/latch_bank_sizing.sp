latch bank sizing: clock tree delays and sampling instants on wire estimates

* ----------------------------------------------------------------------
* latch_bank_sizing.sp    clock tree and sampler timing against wire loads
* ----------------------------------------------------------------------

* ======================================================================
* Wire estimates
* ======================================================================

* Wiring of each net from the extraction of the drawn latch bank
* (signoff extract signoff/core.toml latch_bank), total to every other
* net. Run on the extracted bank with wire=0, since that netlist carries
* its own wiring.
.param wire=1
.param cw_branch=13.2f  cw_root=9.7f  cw_clock=6.2f  cw_input=17.6f  cw_output=8.1f

vsupply  vdd      0  {vdd}

* ======================================================================
* Clock and data
* ======================================================================

* The data toggles once a clock period plus a vernier step, so each clock
* edge sees the data edge one step later than the last, rising and falling
* in turn, from the clock input's edge to 600 ps after it. The loop below
* repeats these values.
.param period=3n vernier=5p slope=150p
.param offset=0
vclock   clock_src  0  pulse(0 {vdd} 1n 200p 200p {period / 2 - 200p} {period})
rclock   clock_src  clk  50
cw_clk   clk        0  {30f + wire * cw_clock}   $ clock wire to the bank and logic

vdata    data       0  pulse(0 {vdd} {1.1n + offset - slope / 2} {slope} {slope}
+                            {period + vernier - slope} {2 * (period + vernier)})

xbank vdd 0 clk data data data data data data data data data data data data data data data data data data
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 latch_bank

cw_data  data       0  {18 * wire * cw_input}
cw_ck0   xbank.ck0  0  {wire * cw_branch}
cw_ck1   xbank.ck1  0  {wire * cw_branch}
cw_ck2   xbank.ck2  0  {wire * cw_branch}
cw_ckr   xbank.ckr  0  {wire * cw_root}
cw_q0    q0   0  {5f + wire * cw_output}
cw_q9    q9   0  {5f + wire * cw_output}
cw_q17   q17  0  {5f + wire * cw_output}

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save clk data q0 q9 q17 vdd xbank.ckr xbank.ck0 xbank.ck1 xbank.ck2
tran 10p 367n 0 10p

* clock tree at the first edge
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply
meas tran t_clk  when v(clk)=$&half rise=1
meas tran t_ckr  when v(xbank.ckr)=$&half fall=1
meas tran t_ck0  when v(xbank.ck0)=$&half rise=1
meas tran t_ck1  when v(xbank.ck1)=$&half rise=1
meas tran t_ck2  when v(xbank.ck2)=$&half rise=1
meas tran rise_ck0 trig v(xbank.ck0) val=$&low rise=1 targ v(xbank.ck0) val=$&high rise=1
meas tran rise_ck1 trig v(xbank.ck1) val=$&low rise=1 targ v(xbank.ck1) val=$&high rise=1
meas tran rise_ck2 trig v(xbank.ck2) val=$&low rise=1 targ v(xbank.ck2) val=$&high rise=1
let latest   = max(max(t_ck0, t_ck1), t_ck2)
let earliest = min(min(t_ck0, t_ck1), t_ck2)
let root_ps   = (t_ckr - t_clk) * 1e12
let branch_ps = (latest - t_ckr) * 1e12
let skew_ps   = (latest - earliest) * 1e12
let rise_ps   = max(max(rise_ck0, rise_ck1), rise_ck2) * 1e12
echo "root_ps = $&root_ps"
echo "branch_ps = $&branch_ps"
echo "branch_skew_ps = $&skew_ps"
echo "branch_rise_ps = $&rise_ps"

* Sampling instant of three samplers, one on each branch, for each data
* polarity: the latest data edge, against the clock input's edge, whose
* new value is still taken. Each word is read just before the next edge.
let rise0 = -1
let rise9 = -1
let rise17 = -1
let fall0 = -1
let fall9 = -1
let fall17 = -1
let edge = 0
while edge < 121
  let t_read = 1n + (edge + 1) * 3n - 50p
  let at = edge * 5p
  let rising = (edge % 2) = 0
  let expect = rising * supply
  meas tran word0 find v(q0) at=$&t_read
  meas tran word9 find v(q9) at=$&t_read
  meas tran word17 find v(q17) at=$&t_read
  if abs(word0 - expect) < half
    if rising
      let rise0 = at
    else
      let fall0 = at
    end
  end
  if abs(word9 - expect) < half
    if rising
      let rise9 = at
    else
      let fall9 = at
    end
  end
  if abs(word17 - expect) < half
    if rising
      let rise17 = at
    else
      let fall17 = at
    end
  end
  let edge = edge + 1
end

* The spreads across the three samplers, one a branch, give the skew of
* the bank. Rising data is taken later than falling data, because node x
* can still fall after the clock edge but can only rise before it.
let rise_mean = (rise0 + rise9 + rise17) / 3
let fall_mean = (fall0 + fall9 + fall17) / 3
let skew_rise_ps = (max(max(rise0, rise9), rise17) - min(min(rise0, rise9), rise17)) * 1e12
let skew_fall_ps = (max(max(fall0, fall9), fall17) - min(min(fall0, fall9), fall17)) * 1e12
let polarity_ps = (rise_mean - fall_mean) * 1e12
let rise0_ps = rise0 * 1e12
let rise9_ps = rise9 * 1e12
let rise17_ps = rise17 * 1e12
let fall0_ps = fall0 * 1e12
let fall9_ps = fall9 * 1e12
let fall17_ps = fall17 * 1e12
echo "instant_rise_q0_ps = $&rise0_ps"
echo "instant_rise_q9_ps = $&rise9_ps"
echo "instant_rise_q17_ps = $&rise17_ps"
echo "instant_fall_q0_ps = $&fall0_ps"
echo "instant_fall_q9_ps = $&fall9_ps"
echo "instant_fall_q17_ps = $&fall17_ps"
echo "sampler_skew_rise_ps = $&skew_rise_ps"
echo "sampler_skew_fall_ps = $&skew_fall_ps"
echo "polarity_offset_ps = $&polarity_ps"
.endc

.end
