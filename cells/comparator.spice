.subckt comparator inp inn clk q qn vdd vss

* CLOCK BUFFER
* The pin sees one small inverter, so the loop's clock tree stays light.
XMck1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ small pin load
XMck1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x for equal edges
XMck2n clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ drives tail and precharge, fanout 4
XMck2p clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16        $ fast rising edge starts evaluation

* TAIL AND INPUT PAIR
XMtail tail clk_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16          $ strong tail, short integration at ss_cold
XMinp drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74       $ WL 6 um2: pair sigma 1.9 mV, Cin near 15 fF
XMinn drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74       $ same as XMinp

* REGENERATION
* latch_p falls when inp wins.
XMlnp latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16     $ WL 1.2 um2, its offset divided by the pair's gain
XMlnn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16     $ same as XMlnp
XMlpp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16     $ acts late in the decision, so smaller
XMlpn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16     $ same as XMlpp

* PRECHARGE
* All four internal nodes are reset to vdd, so no decision is remembered.
XMrlp latch_p clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ resets in under 1 ns at ss_cold
XMrln latch_n clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp drain_p clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdn drain_n clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH BUFFERS
* Two inverters per side keep the SR latch off latch_p and latch_n. A NAND input sees a
* Miller load only while its output is low, so a direct connection loaded the two sides
* by the last decision and gave hysteresis.
XMb1pn set_b latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum load on the latch
XMb1pp set_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2pn set_n set_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ fanout 2
XMb2pp set_n set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb1nn reset_b latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1np reset_b latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2nn reset_n reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2np reset_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* NAND SR LATCH
XMsqp1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ sets q when latch_p falls
XMsqp2 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ holds q
XMsqn1 q qn q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ stack of two at 1 um
XMsqn2 q_mid set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnp1 qn reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnp2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnn1 qn q qn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnn2 qn_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
