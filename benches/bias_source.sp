* the ibias input as the product feeds it: 10 uA from a source of 10 Mohm output resistance, with 100 fF of pin
* and route
.subckt bias_source out vdd vss
Isource vdd out 10u
Rsource vdd out 10meg
Cpin out vss {100f*cscale}
.ends bias_source
