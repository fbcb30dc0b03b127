* Endpoint DNL, INL and rising steps of the vector vout, one entry a code.
* A vector of any other length prints no figure, so the row fails.
.control
if length(vout) = 256
  let lsb_end = (vout[255] - vout[0]) / 255
  let step = vout[1,255] - vout[0,254]
  let code = vector(256)
  let dnl = step / lsb_end - 1
  let inl = (vout - vout[0] - code * lsb_end) / lsb_end
  let rising = step gt 0
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  let mono_steps = mean(rising) * length(rising)
  print dnl_lsb inl_lsb mono_steps
else
  let npoints = length(vout)
  echo "linearity: vout holds $&npoints points, not 256"
end
.endc
