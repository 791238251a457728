* lahtik_buf: output buffer of the Lahtik sleep clock, clk = in AND en into 100 fF.
* The cell has no vbp port, so its first stage is current-limited by geometry: a long series
* device on each side (gate on the rail) caps the crowbar current while in (lahtik_cmst's out,
* edges of tens of ns) crosses the trip point, and keeps the input devices small so in sees a
* few fF. Each later stage has a sharper input edge and a shorter channel; only the last one
* is sized for the load (l = 0.5 rather than 0.15 to keep its off-state leakage low at ff, 70 C).
* en low: stage 1 output held high, clk held low, no node floats.
* tt, 27 C, 1.8 V: 6 nA mean at 32.8 kHz into 100 fF (of which C*V*f = 5.9 nA), edges about 16 ns.
.subckt lahtik_buf vdd vss en in clk
* stage 1: nand(in, en) -> n1; 0.42/8 limiters (a few uA at most); 0.42/20 fails the ss model check
xp1l p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1a n1 in p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1b n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1a n1 in m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1b m1 en m1l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1l m1l vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 2: n1 -> n2, long channel (tens of uA peak at most) on an edge of a few ns
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 3: n2 -> n3
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 4: driver, 100 fF in well under 100 ns at ss, 1.5 V
xp4 clk n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 clk n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
