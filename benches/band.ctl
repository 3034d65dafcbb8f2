* LEAST IMPROVEMENT, 1 TO 300 MHZ AND 1 TO 500 MHZ
* Sets band[0] and band[1] from v(vict) and v(vict2). The decade grid has no point at
* 300 MHz, so the band edges are simulated on a grid of their own (300, 400 and 500 MHz)
* and folded in. That grid runs last and stays the current plot for the caller.
ac dec 20 1e6 5e8
let curve = db(mag(v(vict2))/mag(v(vict)))
let above = real(frequency) gt 3e8
let band[0] = vecmin(curve + 1e9*above)
let band[1] = vecmin(curve)

ac lin 3 3e8 5e8
let edge = db(mag(v(vict2))/mag(v(vict)))
if edge[0] < band[0]
  let band[0] = edge[0]
end
let least = vecmin(edge)
if least < band[1]
  let band[1] = least
end
