* VDD current and OUT level, each averaged from avg_from to avg_to of a finished
* transient. Needs i(vdd), v(out) and the vectors avg_from and avg_to. A record
* that ends inside the window or lacks a node prints no figure, and neither does
* a supply that takes current in instead of giving it.
.control
let measured = 1
let tend = time[length(time) - 1]
if tend < avg_to - 1e-12
  echo "supply: the transient ends at $&tend s, before the window ends"
  let measured = 0
end

let ivdd = 1000
let vout255 = -1000
if measured = 1
  meas tran ivdd avg i(vdd) from=$&avg_from to=$&avg_to
  meas tran vout255 avg v(out) from=$&avg_from to=$&avg_to
  if (ivdd = 1000) or (vout255 = -1000)
    echo "supply: i(vdd) or v(out) not read"
    let measured = 0
  end
end

* current out of the supply's positive pin
if measured = 1
  let idd_ua = -ivdd * 1e6
  if idd_ua le 0
    echo "supply: VDD takes in $&ivdd A instead of giving current"
    let measured = 0
  end
end

if measured = 1
  print idd_ua vout255
end
.endc
