* Zero-code, full-scale and gain errors of the vector vout, one entry a code,
* against the ideal VREFL + k LSB with LSB = (VREFH - VREFL) / 256 from the
* reference sources vrefh and vrefl. Magnitudes for the rows, signed values beside
* them. A vector of any other length prints no figure.
.control
if length(vout) = 256
  let lsb_ideal = (@vrefh[dc] - @vrefl[dc]) / 256
  let zero_signed_lsb = (vout[0] - @vrefl[dc]) / lsb_ideal
  let fs_signed_lsb = (vout[255] - @vrefl[dc]) / lsb_ideal - 255
  let gain_signed_pct = ((vout[255] - vout[0]) / (255 * lsb_ideal) - 1) * 100
  let zero_error_lsb = abs(zero_signed_lsb)
  let fs_error_lsb = abs(fs_signed_lsb)
  let gain_error_pct = abs(gain_signed_pct)
  print zero_error_lsb fs_error_lsb gain_error_pct zero_signed_lsb fs_signed_lsb gain_signed_pct
else
  let npoints = length(vout)
  echo "endpoints: vout holds $&npoints points, not 256"
end
.endc
