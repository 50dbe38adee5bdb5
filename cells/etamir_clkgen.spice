* ============================================================================
* etamir_clkgen.spice    Two-bank clock divider and phase drivers
* ============================================================================

.subckt etamir_clkgen AVDD VSS CLK PDN PHIA PHIB GNDA GNDB EN ENB

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* EN drives about 0.2 pF of power-down gates across the core
XE1N   ENB            PDN            VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XE1P   ENB            PDN            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=4.5   l=0.35 ad=1.305  as=1.305  pd=9.58  ps=9.58 $ l=0.35, the 0.15 pfet leaks at fast_hot
XE2N   EN             ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XE2P   EN             ENB            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=9     l=0.35 ad=2.61   as=2.61   pd=18.58 ps=18.58 $ drives 0.2 pF of power-down gates

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* PDN is latched while CLK is low, so a release never cuts a short clock
* pulse into the toggle stage.
XCIN   clock_b        CLK            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCIP   clock_b        CLK            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP1   hold_p         PDN            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78 $ latch input, CLK low
XGP2   hold_b         CLK            hold_p         AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78
XGN2   hold_b         clock_b        hold_n         VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XGN1   hold_n         PDN            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XGHN   hold           hold_b         VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XGHP   hold           hold_b         AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGK1   hold_kp        hold           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ keeper, CLK high
XGK2   hold_b         clock_b        hold_kp        AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XGK3   hold_b         CLK            hold_kn        VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XGK4   hold_kn        hold           VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* gated_b = NAND(CLK, hold, PDN), so power-down holds the clock low at once
XGA1   gated_b        CLK            gated_n        VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGA2   gated_n        hold           gated_m        VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGA5   gated_m        PDN            VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGA3   gated_b        CLK            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XGA4   gated_b        hold           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XGA6   gated_b        PDN            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Delayed flip-flop clock
* ----------------------------------------------------------------------------
* The toggle stage is clocked through an RC delay, so both grounding phases
* fall before either series phase moves. A poly RC gives the delay with far
* less switched capacitance than a gate chain.
XD1N   delay1_drive   gated_b        VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD1P   delay1_drive   gated_b        AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XR1    delay1_drive   delay1         VSS  sky130_fd_pr__res_high_po w=0.35 l=200 $ 0.2 MOhm against the gate of XD2
XD2N   delay1_b       delay1         VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ long, limits crowbar on the slow edge
XD2P   delay1_b       delay1         AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=1    ad=0.174  as=0.174  pd=1.78  ps=1.78
XD3N   delay1_buf     delay1_b       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD3P   delay1_buf     delay1_b       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XD4N   clock_db       delay1_buf     VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD4P   clock_db       delay1_buf     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XD5N   clock_d        clock_db       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD5P   clock_d        clock_db       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Grounding pulse
* ----------------------------------------------------------------------------
* ground_off is high from the CLK rising edge until a second RC delay after
* the toggle stage, which covers both non-overlap gaps of the bank that
* leaves and the bank that joins. It ends well inside the shortest CLK high
* time (20 ns), so only rising edges time it.
XL1N   delay2_drive   clock_db       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XL1P   delay2_drive   clock_db       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XR2    delay2_drive   delay2         VSS  sky130_fd_pr__res_high_po w=0.35 l=200 $ as XR1
XL2N   delay2_b       delay2         VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ as XD2N
XL2P   delay2_b       delay2         AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=1    ad=0.174  as=0.174  pd=1.78  ps=1.78
XL3N   late           delay2_b       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XL3P   late           delay2_b       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
* ground_off = NOT((gated_b OR late) AND EN)
XO1    ground_off     gated_b        off_n          VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XO2    ground_off     late           off_n          VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XO3    off_n          EN             VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XO4    off_p          gated_b        AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XO5    ground_off     late           off_p          AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XO6    ground_off     EN             AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78

* ----------------------------------------------------------------------------
* Toggle stage
* ----------------------------------------------------------------------------
* Two identical master-slave flip-flops on clock_d. Bank A divides by two and
* bank B copies the old state of bank A, so a_out and b_out switch through
* equal paths at the same edge. Running, the stage needs no reset, because
* the first edge corrects any state.

* bank A
XAM1   a_master_in    clock_db       a_slave_in     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ D = not Q, so the stage toggles
XAM2   a_master_in    clock_d        a_slave_in     AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAM3N  a_master       a_master_in    VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAM3P  a_master       a_master_in    AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
XAM4   a_master_kp    a_master       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAM5   a_master_in    clock_db       a_master_kp    AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAM6   a_master_in    clock_d        a_master_kn    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAM7   a_master_kn    a_master       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAS1   a_slave_in     clock_d        a_master       VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAS2   a_slave_in     clock_db       a_master       AVDD sky130_fd_pr__pfet_01v8 w=1.2   l=0.35 ad=0.348  as=0.348  pd=2.98  ps=2.98 $ wide, so the rising write keeps pace with the falling one
XAS3N  a_out          a_slave_in     VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XAS3P  a_out          a_slave_in     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
XAS4   a_slave_kp     a_out          AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAS5   a_slave_in     clock_d        a_slave_kp     AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAS6   a_slave_in     clock_db       a_slave_kn     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAS7   a_slave_kn     a_out          VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* bank B
XBM1   b_master_in    clock_db       a_out          VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ D = a_out, so b_out = not a_out after any edge
XBM2   b_master_in    clock_d        a_out          AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBM3N  b_master       b_master_in    VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBM3P  b_master       b_master_in    AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
XBM4   b_master_kp    b_master       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBM5   b_master_in    clock_db       b_master_kp    AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBM6   b_master_in    clock_d        b_master_kn    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBM7   b_master_kn    b_master       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBS1   b_slave_in     clock_d        b_master       VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBS2   b_slave_in     clock_db       b_master       AVDD sky130_fd_pr__pfet_01v8 w=1.2   l=0.35 ad=0.348  as=0.348  pd=2.98  ps=2.98
XBS3N  b_out          b_slave_in     VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XBS3P  b_out          b_slave_in     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
XBS4   b_slave_kp     b_out          AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBS5   b_slave_in     clock_d        b_slave_kp     AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBS6   b_slave_in     clock_db       b_slave_kn     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBS7   b_slave_kn     b_out          VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Power-down sets a_out high and b_out low against the slave keepers only,
* since the clock is already held low. Without it, a supply that comes up
* in power-down can leave both outputs equal, and both banks would join
* node A at release until the first clock edge.
XAR1   a_slave_in     ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBR1   b_out          ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ beats XBS3P at every corner

* diffusion copies, so both banks see the same loads
XAD1   a_out          VSS            VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBD5   b_slave_in     VSS            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBD1   b_slave_in     VSS            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBD2   b_slave_in     AVDD           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBD3   b_out          VSS            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBD4   b_out          AVDD           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* From clock_d, the series phase that rises passes two rising and two falling
* stage transitions, as does the one that falls, and the sizes give both
* paths equal PMOS and NMOS delay. The handover then moves less than 50 ps
* over temperature and AVDD. The rise is left slower than the fall because
* the joining switch conducts from 0.45 V and the leaving one until 1.0 V.

* bank A
* a_drive_b = NAND(a_out, EN)
XAP1   a_drive_b      a_out          a_drive_n      VSS  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38 $ series pair, wide for a fast PHIA rise
XAP2   a_drive_n      EN             VSS            VSS  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38
XAP3   a_drive_b      a_out          AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2.5   l=0.35 ad=0.725  as=0.725  pd=5.58  ps=5.58
XAP4   a_drive_b      EN             AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2.5   l=0.35 ad=0.725  as=0.725  pd=5.58  ps=5.58
XAP5N  PHIA           a_drive_b      VSS            VSS  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XAP5P  PHIA           a_drive_b      AVDD           AVDD sky130_fd_pr__pfet_01v8 w=6     l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ edges 0.1 to 0.4 ns at the switch gate
* GNDA = NOR(ground_off, PHIA)
XAG1   GNDA           ground_off     VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAG2   GNDA           PHIA           VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAG3   a_ground_p     ground_off     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58 $ weak, GNDA edges are not timed
XAG4   GNDA           PHIA           a_ground_p     AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bank B
XBP1   b_drive_b      b_out          b_drive_n      VSS  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38
XBP2   b_drive_n      EN             VSS            VSS  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38
XBP3   b_drive_b      b_out          AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2.5   l=0.35 ad=0.725  as=0.725  pd=5.58  ps=5.58
XBP4   b_drive_b      EN             AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2.5   l=0.35 ad=0.725  as=0.725  pd=5.58  ps=5.58
XBP5N  PHIB           b_drive_b      VSS            VSS  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XBP5P  PHIB           b_drive_b      AVDD           AVDD sky130_fd_pr__pfet_01v8 w=6     l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XBG1   GNDB           ground_off     VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBG2   GNDB           PHIB           VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBG3   b_ground_p     ground_off     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBG4   GNDB           PHIB           b_ground_p     AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWPA PHIA VSS 30f
CWPB PHIB VSS 30f
CWGA GNDA VSS 20f
CWGB GNDB VSS 20f
CWEN EN   VSS 20f
CWEB ENB  VSS 20f
.ends etamir_clkgen

