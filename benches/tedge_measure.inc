* Break-before-make of the ATEST switch's drive over a finished transient. The
* gates are named by the variables guard, guardb, series and seriesb, and read as
* fractions of v(vdd). The edge into test mode is searched from rise_from and the
* edge out of it from fall_from. A gate is off past 10 % of the swing from its off
* rail and starts to turn on at the same point. gap_rise_ns runs from the later of
* the guard's two gates turning off to the earlier of the series gates turning on,
* gap_fall_ns the reverse, and bbm_ns is the lesser. A gate that never crosses
* prints no figure.
.control
let grd = v($guard) / v(vdd)
let grdb = v($guardb) / v(vdd)
let ser = v($series) / v(vdd)
let serb = v($seriesb) / v(vdd)

* into test mode
let g_n_off = -1
let g_p_off = -1
let s_n_on = -1
let s_p_on = -1
meas tran g_n_off when grd=0.1 fall=1 td=$&rise_from
meas tran g_p_off when grdb=0.9 rise=1 td=$&rise_from
meas tran s_n_on when ser=0.1 rise=1 td=$&rise_from
meas tran s_p_on when serb=0.9 fall=1 td=$&rise_from

* out of test mode
let s_n_off = -1
let s_p_off = -1
let g_n_on = -1
let g_p_on = -1
meas tran s_n_off when ser=0.1 fall=1 td=$&fall_from
meas tran s_p_off when serb=0.9 rise=1 td=$&fall_from
meas tran g_n_on when grd=0.1 rise=1 td=$&fall_from
meas tran g_p_on when grdb=0.9 fall=1 td=$&fall_from

let measured = 1
let entry = (g_n_off gt 0) * (g_p_off gt 0) * (s_n_on gt 0) * (s_p_on gt 0)
let leave = (s_n_off gt 0) * (s_p_off gt 0) * (g_n_on gt 0) * (g_p_on gt 0)
if entry = 0
  echo "tedge: a gate does not cross on the edge into test mode"
  let measured = 0
end
if leave = 0
  echo "tedge: a gate does not cross on the edge out of test mode"
  let measured = 0
end

if measured = 1
  let g_off = g_n_off
  if g_p_off > g_off
    let g_off = g_p_off
  end
  let s_on = s_n_on
  if s_p_on < s_on
    let s_on = s_p_on
  end
  let gap_rise_ns = (s_on - g_off) * 1e9

  let s_off = s_n_off
  if s_p_off > s_off
    let s_off = s_p_off
  end
  let g_on = g_n_on
  if g_p_on < g_on
    let g_on = g_p_on
  end
  let gap_fall_ns = (g_on - s_off) * 1e9

  let bbm_ns = gap_rise_ns
  if gap_fall_ns < bbm_ns
    let bbm_ns = gap_fall_ns
  end
  print bbm_ns gap_rise_ns gap_fall_ns
end
.endc
