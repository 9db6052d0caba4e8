* FLIP-FLOP AND SWITCH DRIVER
* Takes x on the falling edge of clk; the master is transparent while clk is high.
.subckt dac_flop x clk clk_b gate vdd vss

* MASTER
XMm1n x clk master_in vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86        $ input gate
XMm1p x clk_b master_in vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm2n master_out master_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ drives the slave gate
XMm2p master_out master_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMm3n master_back master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback
XMm3p master_back master_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4n master_back clk_b master_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ closes the loop while clk is low
XMm4p master_back clk master_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE
* Every stage from here to the switch gate has its PMOS 2.5 to 3 times its NMOS, so a rising
* and a falling bit reach the switches at the same time.
XMs1n master_out clk_b slave_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ passes a 0
XMs1p master_out clk slave_in vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ passes a 1 as fast
XMs2n slave_out slave_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p slave_out slave_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMs3n slave_back slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feedback
XMs3p slave_back slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n slave_back clk slave_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ closes the loop while clk is high
XMs4p slave_back clk_b slave_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH DRIVER
XMd1n drive slave_out vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ fanout 3
XMd1p drive slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMd2n gate drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16                   $ 90 fF of switch gates in about 40 ps
XMd2p gate drive vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends dac_flop

.subckt dac d dn clk vrefp vrefn outp outn q vdd vss

* CLOCK
* clk_b comes through an always-on transmission gate and clk_d through an inverter, both from
* clk_early, so the two phases switch together and the slave gate passes a 1 as fast as a 0.
XMc1n clk_early clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ small pin load
XMc1p clk_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc2n clk_d clk_early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc2p clk_d clk_early vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc3n clk_early vdd clk_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ delay equal to XMc2
XMc3p clk_early vss clk_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT
* Both flip-flops take d, the second through an inverter, so the two outputs hold opposite
* bits whenever d has settled by the falling edge, whatever qn does. dn only sees a matching inverter, which keeps the SR latch's two
* outputs equally loaded.
XMin_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 30 ps, inside the half period of setup
XMin_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdm_n dn_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load match only
XMdm_p dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FLIP-FLOPS
* The outp switch gate is low for d = 1, so that flip-flop takes the inverted bit.
Xflop_p d_b clk_d clk_b gate_p vdd vss dac_flop
Xflop_n d clk_d clk_b gate_n vdd vss dac_flop

* RETIMED BIT
* q is the bit the switches hold, which is the modulator's output. Each gate line carries
* one such inverter, so the two switch edges stay matched.
XMq1n q_b gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1p q_b gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq2n q q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ drives the output pin
XMq2p q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqd_n qd_b gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load match only
XMqd_p qd_b gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCHES
* The PMOS n-wells sit at vrefp, so the switch has no body effect. The NMOS is sized for equal
* saturation current rather than equal Ron, so outp and outn cross vcm together.
XMsw_pp outp gate_p vrefp vrefp sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9      $ Ron 170 Ohm at ss_cold
XMsw_pn outp gate_p vrefn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.263 pd=16.16 ps=24.24     $ Ron 80 Ohm, sized for skew
XMsw_np outn gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XMsw_nn outn gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.263 pd=16.16 ps=24.24

.ends dac
