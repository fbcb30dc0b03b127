* Reads v($probe) at the end of each code's hold into the vector vout, one entry a
* code. Needs the variable probe (a node), the vector hold_s (the counter's hold
* in seconds) and a finished transient. A run that stopped early leaves vout
* short, and the linearity figures are then not printed.
.control
let vout = vector(256)
let tend = time[length(time) - 1]
let k = 0
repeat 256
  let tk = (k + 1) * hold_s - 20e-9
  if tk < tend
    meas tran vk find v($probe) at=$&tk
    let vout[k] = vk
  end
  let k = k + 1
end
if tk ge tend
  let vout = vout[0,254]
end
.endc
