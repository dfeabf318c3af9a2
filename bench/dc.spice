* enable high, sinks held at 0.8 V

Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

Xdut vdd 0 en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200 coab
