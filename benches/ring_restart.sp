ring restart: period settling after ring_on rises

* ----------------------------------------------------------------------
* ring_restart.sp    ring period settling after a restart
* ----------------------------------------------------------------------

* ======================================================================
* Supply, current and controls
* ======================================================================

.param iset = 5.81u
vsupply  vdd      0  {vdd}
ven      en       0  {vdd}
iictl    ictl     0  {iset}
cw_ictl  ictl     0  15f                              $ wire estimate, V-to-I to ring

* The ring stands stopped from the operating point and restarts at 50 ns
vring_on ring_on  0  pwl(0 0 50n 0 50.1n {vdd})

xring    vdd  0  en  ring_on  ictl  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9  ring

* phase wires, ring to latch bank
cw_ph0  ph0  0  10f  $ wire estimate
cw_ph1  ph1  0  10f  $ wire estimate
cw_ph2  ph2  0  10f  $ wire estimate
cw_ph3  ph3  0  10f  $ wire estimate
cw_ph4  ph4  0  10f  $ wire estimate
cw_ph5  ph5  0  10f  $ wire estimate
cw_ph6  ph6  0  10f  $ wire estimate
cw_ph7  ph7  0  10f  $ wire estimate
cw_ph8  ph8  0  10f  $ wire estimate
cw_ph9  ph9  0  10f  $ wire estimate

* counter clock inputs on ph0 and ph5
xmcn0    ck0  ph0  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp0    ck0  ph0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xmcn5    ck5  ph5  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp5    ck5  ph5  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save v(ph0) v(vdd)

* Periods of ph0 are taken in groups of four, because the crossing of a
* single edge reads about 0.08% of a period off with the 0.1 ns step. Each
* group is compared with the mean of periods 40 to 59, and settle_ns runs
* from the restart to the end of the last group off by more than 0.05%.
let t_on = 50.1e-9
let run = 0
while run < 2
  if run = 0
    alterparam iset = 5.81u
  else
    alterparam iset = 10.47u
  end
  reset
  tran 0.1n 1u 0 0.1n
  let threshold = v(vdd)[0] / 2
  let edges = vector(61)
  let k = 0
  while k < 61
    let rise = k + 1
    let t_edge = -1
    meas tran t_edge when v(ph0)=$&threshold rise=$&rise td=50.1n
    if t_edge < 0
      echo "ring_restart: ph0 has fewer than 61 edges after the restart"
      quit 1
    end
    let edges[k] = t_edge
    let k = k + 1
  end
  let steady = (edges[60] - edges[40]) / 20
  let settle = edges[0] - t_on
  let k = 0
  while k < 36
    if abs((edges[k + 4] - edges[k]) / (4 * steady) - 1) > 5e-4
      let settle = edges[k + 4] - t_on
    end
    let k = k + 1
  end
  let settle_ns = settle * 1e9
  let first_error_pct = ((edges[4] - edges[0]) / (4 * steady) - 1) * 100
  let f_mhz = 1e-6 / steady
  if run = 0
    echo "settle_low_ns = $&settle_ns"
    echo "first_group_low_pct = $&first_error_pct"
    echo "f_low_mhz = $&f_mhz"
  else
    echo "settle_high_ns = $&settle_ns"
    echo "first_group_high_pct = $&first_error_pct"
    echo "f_high_mhz = $&f_mhz"
  end
  let run = run + 1
end
.endc

.end
