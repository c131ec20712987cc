* levels of the string's taps through the selector tree for every code of d2 to d0, and the current that the
* string draws from vref, each at the operating point of its code
.param vref=3.0

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdac vdd 0 vref d2 d1 d0 tap rdac

.control
let supply = @vsup[dc]
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let bit = supply * (floor(c / 4) - 2 * floor(c / 8))
  alter vd2 dc = $&bit
  let bit = supply * (floor(c / 2) - 2 * floor(c / 4))
  alter vd1 dc = $&bit
  let bit = supply * (c - 2 * floor(c / 2))
  alter vd0 dc = $&bit
  op
  let level = v(tap)
  let current = -i(vvref)
  echo tap $code $&level $&current
end
echo range 0 $&@vvref[dc]
.endc
.end
