* TRIM AT THE CENTRE CODE
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vhalf half 0 {vdd}
Vquarter quarter 0 {vdd}
