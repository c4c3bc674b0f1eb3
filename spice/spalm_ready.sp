.subckt spalm_ready vdd vss pd en pdi pdb run runb settle settleb

* POWER-DOWN BUFFERS
* pdi and pdb each drive the power-down switches of the bias and the V2I
xpda pda pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdap pda pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdi pdi pda vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdip pdi pda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdb pdb pdi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdbp pdb pdi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* READY DELAY
* pdb follows vdd as the supply comes up, so one RC times both the wake
* after pd falls and the power-up. The delay is about 6 us, so that the slow
* corner stays under 10 us while at the fast corner ready still waits more
* than a microsecond past the end of a 10 us supply ramp.
xrr pdb r vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, bottom plate on vss
xrclr r pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the timer at once when pd rises

* Schmitt trigger on r, whose strong feedback device puts the rising
* threshold near 0.8 vdd, so a ramping supply cannot outrun it
xsn1 sx r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 readyb r sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 vdd readyb sx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 sy r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 readyb r sy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 vss readyb sy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdy ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdyp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUN
* en, ready and pdb into one NAND, so run falls a gate delay after pd rises
xna1 nand en na1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 na1 ready na2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 na2 pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp1 nand en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnp2 nand ready vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnp3 nand pdb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The core's series switch and parking device hang about 2 pF on run and
* 0.9 pF on runb, and couple the tail's drain into them, so both drivers are
* wide to keep each line within a few tens of millivolts of its rail.
xrun run nand vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xrunp run nand vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xrunb runb run vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xrunbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32

* HOLD
* The fast-settle switches stay closed for about 240 ns after run rises (180
* to 320 ns over the corners), and runb empties the timer within a few
* nanoseconds, so any en-low pulse re-arms the hold.
xrh run h vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm
xch h vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xhclr h runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1 hx h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn2 holding h hx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn3 vdd holding hx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp1 hy h vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2 holding h hy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp3 vss holding hy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb settleb holding vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsbp settleb holding vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs settle settleb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends spalm_ready
