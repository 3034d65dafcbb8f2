* CODE PINS
* Static logic levels of the five code bits from the deck's parameter code.
Vc4 c4 0 {vdd*floor(code/16)}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
