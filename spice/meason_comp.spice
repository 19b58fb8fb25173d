.subckt meason_comp vdd vss inp inn strobe cmp

* STRONGARM
* outm falls first when inp is above inn.
* The tail is long and weak on purpose. A fast tail edge couples through the pair's Cgs into
* inn, which moves a few mV behind its 1 kOhm source while the decision forms and shows up as
* several mV of systematic offset. The slow tail keeps that under 0.3 mV.
XMtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ off while strobe is low, so no idle current
* Each input device is two 1 um fingers in a cross-coupled quad, 2 um by 0.5 um in all.
XMinp1 xm inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um2 a side, a modest gate for little kickback
XMinp2 xm inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMinn1 xp inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMinn2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMnm outm outp xm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMnp outp outm xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpm outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RESET
* The pair's drains are precharged too, so no charge is carried from one decision to the next.
* Long reset devices slow the precharge edge, which kicks inn after every decision.
XMrm outm strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMrp outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMrxm xm strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMrxp xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* OUTPUT INVERTERS
* Equal loads on outm and outp keep the StrongARM balanced.
XMsetn set outm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsetp set outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMresetn reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMresetp reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* SR LATCH
* NOR pair, holds the decision while strobe is low and both inverters read low
XMq1 q1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMq2 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMq3 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMq4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMqb1 qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMqb2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMqb3 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMqb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* OUTPUT STAGE
XMon cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ a few hundred ps into 5 fF
XMop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18

.ends
