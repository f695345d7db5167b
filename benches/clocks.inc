* CLOCKS
* trk 0 to 530 ns, trke 0 to 525 ns, hld 540 to 990 ns, 1 MS/s, 1 ns edges from 50 ohm
Vtrk trk_drive 0 pulse(0 {vdd} 0 1n 1n 529n 1u)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 pulse(0 {vdd} 0 1n 1n 524n 1u)
Rtrke trke_drive trke 50
Vhld hld_drive 0 pulse(0 {vdd} 540n 1n 1n 449n 1u)
Rhld hld_drive hld 50
