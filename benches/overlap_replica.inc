* Replica check of the overlap bench: where the switch carries more than a tenth
* of the tail, its replica's current isw must match the diode replica's idiode
* that it flows into. Prints replica_error_pct, the largest difference in per cent
* of the greatest tail current itail; a stale size in one replica shows there.
* A sweep in which the switch never carries prints no figure.
.control
let carrying = isw gt 0.1 * itail
if vecmax(carrying) = 0
  echo "overlap: the switch replica never carries a tenth of the tail"
else
  let replica_error_pct = 100 * vecmax(carrying * abs(isw - idiode)) / vecmax(itail)
  print replica_error_pct
end
.endc
