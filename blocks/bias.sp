* ==============================================================================
* bias.sp: constant-gm beta-multiplier bias with start-up and power-down
* ==============================================================================

.subckt bias PD VTAIL VCAS VCMI VCMIS VBP VBCG VBN VBNC VCMO BIASOK VDD VSS

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XPDP  PDB PD VDD VDD sg13_lv_pmos w=0.3u  l=0.2u            $ logic, L above minimum for leakage
XPDN  PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.2u            $ logic

* ------------------------------------------------------------------------------
* Beta multiplier, K = 4
* ------------------------------------------------------------------------------
* MA and MB are composites of the pair's unit finger (1 um x 0.25 um): twelve
* levels in series, each level 12 fingers in parallel for MA and 48 for MB. A
* composite keeps the unit's W/L, so the constant-gm ratio to the pair holds,
* at 144 times its area, which takes the unit current's sigma at slow from 17 %
* to 2.4 %. The upper levels shield the lower ones from VBP, so the current
* moves 0.5 % per 100 mV of supply at tt instead of 6 %. The mirrors are 4 x 4
* composites of the folding-source finger, so VBP still sets one finger's
* current. A short MB used to draw more current as VBP rose, most at ff and
* least at ss, so the composite's current is flatter over the corners. RB
* keeps the current of the two slow corners, where headroom and linearity
* run out, and tt and the fast corners run 16 % to 22 % lower than before.
*
* Common centroid, one row per level with dummies at both ends, the order
* mirrored from one level to the next:
*   NMOS level   (B B A B B) x 12
*   PMOS level   A B B A B A A B
*
* Every PMOS mirror branch has its own series switch at 2 um per uA, so that the
* switch drop (about 1 mV) is the same in every branch of the block.
XSWA  pa    PD    VDD   VDD sg13_lv_pmos w=4.5u  l=0.13u        $ PD switch, 2.25 uA
XMPA1 pa1   VBP   pa    VDD sg13_lv_pmos w=7.4u  l=1u   ng=4    $ mirror, source level
XMPA2 pa2   VBP   pa1   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4
XMPA3 pa3   VBP   pa2   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4
XMPA4 vgn   VBP   pa3   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4    $ mirror, drain level
XMA1  na1   vgn   VSS   VSS sg13_lv_nmos w=12u   l=0.25u ng=12  $ MA, source level
XMA2  na2   vgn   na1   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA3  na3   vgn   na2   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA4  na4   vgn   na3   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA5  na5   vgn   na4   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA6  na6   vgn   na5   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA7  na7   vgn   na6   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA8  na8   vgn   na7   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA9  na9   vgn   na8   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA10 na10  vgn   na9   VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA11 na11  vgn   na10  VSS sg13_lv_nmos w=12u   l=0.25u ng=12
XMA12 vgn   vgn   na11  VSS sg13_lv_nmos w=12u   l=0.25u ng=12  $ MA, drain level

XSWB  pb    PD    VDD   VDD sg13_lv_pmos w=4.5u  l=0.13u        $ PD switch, 2.25 uA
XMPB1 pb1   VBP   pb    VDD sg13_lv_pmos w=7.4u  l=1u   ng=4    $ VBP diode, source level
XMPB2 pb2   VBP   pb1   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4
XMPB3 pb3   VBP   pb2   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4
XMPB4 VBP   VBP   pb3   VDD sg13_lv_pmos w=7.4u  l=1u   ng=4    $ VBP diode, drain level
XMB1  nb1   vgn   src_b VSS sg13_lv_nmos w=48u   l=0.25u ng=48  $ MB = 4 MA, source level
XMB2  nb2   vgn   nb1   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB3  nb3   vgn   nb2   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB4  nb4   vgn   nb3   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB5  nb5   vgn   nb4   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB6  nb6   vgn   nb5   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB7  nb7   vgn   nb6   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB8  nb8   vgn   nb7   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB9  nb9   vgn   nb8   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB10 nb10  vgn   nb9   VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB11 nb11  vgn   nb10  VSS sg13_lv_nmos w=48u   l=0.25u ng=48
XMB12 VBP   vgn   nb11  VSS sg13_lv_nmos w=48u   l=0.25u ng=48  $ MB, drain level
XRB   src_b VSS   VSS   rhigh w=2u l=40u                        $ RB, sets IA = 1.84 uA at typical; 2 um wide for about 0.8 % mismatch

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The sense node compares a 1 uA mirror copy with an eight-device stack of long
* NMOS that sinks about 0.3 uA. While the multiplier sits at zero current the
* stack holds sense low and MS injects into vgn. Once the multiplier runs the
* mirror wins by 2x or more at every corner and MS is left with a few tens of
* mV of gate drive. CSN holds sense below the inverter's threshold while PDB,
* rising on the long stack gates, couples charge into it at PD release.
XSWK  pk    PD    VDD    VDD sg13_lv_pmos w=2u    l=0.13u      $ PD switch, 1 uA
XMPK  sense VBP   pk     VDD sg13_lv_pmos w=0.83u l=1u         $ sense mirror, 1 uA
XMK1  sense PDB   sink1  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink, long stack
XMK2  sink1 PDB   sink2  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK3  sink2 PDB   sink3  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK4  sink3 PDB   sink4  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK5  sink4 PDB   sink5  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK6  sink5 PDB   sink6  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK7  sink6 PDB   sink7  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMK8  sink7 PDB   sink8  VSS sg13_lv_nmos w=0.15u l=10u        $ weak sink
XMKS  sink8 PDB   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u      $ enables the sink
XCSN  sense VSS   cap_cmim w=10u l=10u                         $ about 150 fF against gate coupling
XMKPD sense PD    VSS    VSS sg13_lv_nmos w=0.15u l=0.2u       $ holds sense low in PD

XSWS  su_top PD    VDD    VDD sg13_lv_pmos w=0.3u  l=0.13u     $ disables the start-up in PD
XMS   vgn    sense su_top VDD sg13_lv_pmos w=0.3u  l=1u        $ start-up injector, a few uA

* ------------------------------------------------------------------------------
* BIASOK detector
* ------------------------------------------------------------------------------
XOKP1 senseb sense VDD    VDD sg13_lv_pmos w=0.3u  l=0.2u      $ logic
XOKN1 senseb sense VSS    VSS sg13_lv_nmos w=0.15u l=0.2u      $ logic
XOKP2 nor1   senseb VDD   VDD sg13_lv_pmos w=0.9u  l=0.2u      $ NOR, three PMOS in series
XOKP4 nor2   lack  nor1   VDD sg13_lv_pmos w=0.9u  l=0.2u      $ NOR, series PMOS
XOKP3 BIASOK PD    nor2   VDD sg13_lv_pmos w=0.9u  l=0.2u      $ NOR, series PMOS
XOKN2 BIASOK senseb VSS   VSS sg13_lv_nmos w=0.15u l=0.2u      $ NOR
XOKN4 BIASOK lack  VSS    VSS sg13_lv_nmos w=0.15u l=0.2u      $ NOR
XOKN3 BIASOK PD    VSS    VSS sg13_lv_nmos w=0.15u l=0.2u      $ NOR

* ------------------------------------------------------------------------------
* Supply qualifier
* ------------------------------------------------------------------------------
* A PMOS diode on an NMOS diode conducts only once the supply exceeds their two
* gate voltages, and its current then rises by a decade in about 0.15 V, so the
* trip moves with the two thresholds alone and little with mismatch. Two
* folding-source quarter fingers limit the chain's current, its NMOS diode is
* mirrored 1:1 onto short against one reference quarter finger, and short
* falls once the chain carries half the limit. No loop closes, so the detector
* has one operating point. PD holds short at VDD, so BIASOK cannot pulse at
* release.
XSWR  pr    PD    VDD   VDD sg13_lv_pmos w=2.2u  l=0.13u       $ PD switch, 1.1 uA
XMPR  tc    VBP   pr    VDD sg13_lv_pmos w=0.92u l=1u   ng=2   $ two quarter folding-source fingers, the chain's limit
XMCP  ac    ac    tc    VDD sg13_lv_pmos w=0.46u l=1u          $ chain PMOS diode, quarter finger
XMCN  ac    ac    VSS   VSS sg13_lv_nmos w=0.9u  l=2u   ng=3   $ chain NMOS diode, area for matching
XMCM  short ac    VSS   VSS sg13_lv_nmos w=0.9u  l=2u   ng=3   $ mirror, 1:1

XSWQ  pq    PD    VDD   VDD sg13_lv_pmos w=1.2u  l=0.13u       $ PD switch, 0.56 uA
XMPQ  short VBP   pq    VDD sg13_lv_pmos w=0.46u l=1u          $ reference, quarter folding-source finger
XCLQ  short PDB   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u       $ holds short high in PD

* Two inverters square the slow edge of short during a slow supply ramp
XSHP1 shortb short VDD  VDD sg13_lv_pmos w=0.3u  l=0.2u        $ logic
XSHN1 shortb short VSS  VSS sg13_lv_nmos w=0.15u l=0.2u        $ logic
XSHP2 lack  shortb VDD  VDD sg13_lv_pmos w=0.3u  l=0.2u        $ logic
XSHN2 lack  shortb VSS  VSS sg13_lv_nmos w=0.15u l=0.2u        $ logic

* ------------------------------------------------------------------------------
* Input stack references
* ------------------------------------------------------------------------------
* Every reference is a diode on a self-cascode (Sooch) pair of the signal
* device's own type and density: the lower device of the pair runs in triode
* under a diode that shares its gate, so its drain sits near that device's
* saturation voltage at every corner. Each branch has one operating point once
* the multiplier runs. x replicates the tail node and y the pair's drain node;
* VCMI and VCAS are pair and cascode diodes standing on them, so the real tail
* and pair see the same drops. Quarter-current branches keep the bias current
* down.
*
* Every replica device is an n x n composite of its unit: n devices in series,
* each of n fingers, which keeps the unit's W/L and density at n^2 times its
* area and lets a layout interleave the fingers with the signal device's. The
* triode devices are short units, whose drop rises at the cold corners and
* falls at the hot ones: x then sits low enough at slow_hot for the pair to keep
* its margin under a VCAS that meets VDD, and high enough at fast_cold for the
* tail. 30 mismatch samples at slow_hot and fast_cold, with every signal
* device's Vds - Vdsat printed, size them.
XSW1  p1    PD    VDD   VDD sg13_lv_pmos w=1.2u  l=0.13u       $ PD switch, 0.56 uA
XMP1  g1    VBP   p1    VDD sg13_lv_pmos w=0.46u l=1u          $ quarter folding-source finger
XMD1  g1    g1    md1a  VSS sg13_lv_nmos w=0.93u  l=1u    ng=3 $ tail diode, quarter finger, 3 x 3
XMD1B md1a  g1    md1b  VSS sg13_lv_nmos w=0.93u  l=1u    ng=3
XMD1C md1b  g1    x     VSS sg13_lv_nmos w=0.93u  l=1u    ng=3
XMT1  x     g1    mt1a  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4 $ triode, carries 1.25 IA; 0.18 um units set x's corner spread
XMT1B mt1a  g1    mt1b  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4
XMT1C mt1b  g1    mt1c  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4
XMT1D mt1c  g1    mt1d  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4
XMT1E mt1d  g1    mt1e  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4
XMT1F mt1e  g1    mt1f  VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4
XMT1G mt1f  g1    VSS   VSS sg13_lv_nmos w=0.6u   l=0.18u ng=4

XSW2  p2    PD    VDD   VDD sg13_lv_pmos w=1.2u  l=0.13u       $ PD switch, 0.56 uA
XMPI  cmref VBP   p2    VDD sg13_lv_pmos w=0.46u l=1u          $ quarter folding-source finger
XMI   cmref cmref mia   VSS sg13_lv_nmos w=1u     l=0.25u ng=4 $ pair diode, quarter finger, 4 x 4
XMIB  mia   cmref mib   VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMIC  mib   cmref mic   VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMID  mic   cmref x     VSS sg13_lv_nmos w=1u     l=0.25u ng=4

XSW3  p3    PD    VDD   VDD sg13_lv_pmos w=1.2u  l=0.13u       $ PD switch, 0.56 uA
XMP3  g3    VBP   p3    VDD sg13_lv_pmos w=0.46u l=1u          $ quarter folding-source finger
XMD3  g3    g3    md3a  VSS sg13_lv_nmos w=1u     l=0.25u ng=4 $ pair diode, quarter finger, 4 x 4
XMD3B md3a  g3    md3b  VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMD3C md3b  g3    md3c  VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMD3D md3c  g3    y     VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMT3  y     g3    mt3a  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3 $ triode, carries 0.75 IA; eleven in series set the pair's margin
XMT3B mt3a  g3    mt3b  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3C mt3b  g3    mt3c  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3D mt3c  g3    mt3d  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3E mt3d  g3    mt3e  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3F mt3e  g3    mt3f  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3G mt3f  g3    mt3g  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3H mt3g  g3    mt3h  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3I mt3h  g3    mt3i  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3J mt3i  g3    mt3j  VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3
XMT3K mt3j  g3    x     VSS sg13_lv_nmos w=0.45u  l=0.25u ng=3

XSWC  pcas  PD    VDD   VDD sg13_lv_pmos w=2.2u  l=0.13u       $ PD switch, 1.1 uA
XMPC  VCAS  VBP   pcas  VDD sg13_lv_pmos w=0.92u l=1u          $ half folding-source finger
XMC   VCAS  VCAS  mca   VSS sg13_lv_nmos w=1u     l=0.25u ng=4 $ cascode diode, half finger, 4 x 4
XMCB  mca   VCAS  mcb   VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMCC  mcb   VCAS  mcc   VSS sg13_lv_nmos w=1u     l=0.25u ng=4
XMCD  mcc   VCAS  y     VSS sg13_lv_nmos w=1u     l=0.25u ng=4

* VTAIL: one tail finger under one pair finger gated by cmref, so the tail unit
* runs at the real tail node's voltage.
XSWT  ptail PD    VDD   VDD sg13_lv_pmos w=4.5u  l=0.13u       $ PD switch, 2.25 uA
XMPT  VTAIL VBP   ptail VDD sg13_lv_pmos w=1.85u l=1u          $ one folding-source finger
XMT   ttail VTAIL mta   VSS sg13_lv_nmos w=3.75u  l=1u    ng=3 $ one tail finger, 3 x 3
XMTB  mta   VTAIL mtb   VSS sg13_lv_nmos w=3.75u  l=1u    ng=3
XMTC  mtb   VTAIL VSS   VSS sg13_lv_nmos w=3.75u  l=1u    ng=3
XMTX  VTAIL cmref mtxa  VSS sg13_lv_nmos w=3u     l=0.25u ng=3 $ one pair finger, 3 x 3
XMTXB mtxa  cmref mtxb  VSS sg13_lv_nmos w=3u     l=0.25u ng=3
XMTXC mtxb  cmref ttail VSS sg13_lv_nmos w=3u     l=0.25u ng=3

* The pair gates hang on VCMI through RG with 2 pF coupling capacitors each,
* which the reference alone would take microseconds to charge after PD falls.
* A two-stage follower sources tens of uA and rests at 2.2 uA. Its feedback
* input is the port VCMIS, wired to VCMI one level up, so that a bench can open
* the loop there. Its offset moves VCMI and with it the pair's tail node, so
* the input pair and mirror are sized for about 2 mV of sigma.
XSWE  pota  PD    VDD   VDD sg13_lv_pmos w=2u    l=0.13u       $ PD switch
XME1  xcmi  cmref tota  VSS sg13_lv_nmos w=4u    l=4u   ng=2   $ input pair, 16 um2 for about 1 mV of Vth mismatch
XME2  dota  VCMIS tota  VSS sg13_lv_nmos w=4u    l=4u   ng=2   $ input pair, feedback side
XMEP1 dota  dota  pota  VDD sg13_lv_pmos w=4u    l=1u   ng=4   $ mirror; W/L 4 for a low Vsg keeps XME2 saturated at slow_hot
XMEP2 xcmi  dota  pota  VDD sg13_lv_pmos w=4u    l=1u   ng=4   $ mirror
XMET  tota  VBN   VSS   VSS sg13_lv_nmos w=4.5u  l=8u          $ 1.1 uA tail, one fixed-sink finger
XCE   xcmi  VDD   cap_cmim w=10u l=10u                         $ compensation, dominant pole; 10 um peaks the phase margin
XSWF  pfol  PD    VDD   VDD sg13_lv_pmos w=2u    l=0.13u       $ PD switch
XMF   VCMI  xcmi  pfol  VDD sg13_lv_pmos w=8u    l=1u   ng=8   $ output, about the mirror Vsg at twice its current
XMFS  VCMI  VBN   VSS   VSS sg13_lv_nmos w=4.5u  l=8u          $ 1.1 uA output sink

* ------------------------------------------------------------------------------
* Output stack references
* ------------------------------------------------------------------------------
* s replicates the sinks' drain node on a fixed-sink self-cascode pair. VBNC is
* a sink-cascode diode standing on s, and VCMO a sink-cascode self-cascode pair
* on s, so the outputs rest one cascode saturation voltage plus margin above
* the sinks' drain. The triode devices under XMD5 and XMD7 are shorter than
* their diodes, because then their drop rises at the cold, low-current corners,
* where the stack has the least margin, while VCMO at 85 C stays low enough for
* the headroom and the load's linearity.
XSW5  p5    PD    VDD   VDD sg13_lv_pmos w=1.2u  l=0.13u       $ PD switch, 0.56 uA
XMP5  g5    VBP   p5    VDD sg13_lv_pmos w=0.46u l=1u          $ quarter folding-source finger
XMD5  g5    g5    s     VSS sg13_lv_nmos w=2.25u l=8u          $ fixed-sink diode, half finger
XMT5  s     g5    mt5a  VSS sg13_lv_nmos w=1.035u l=0.5u  ng=3 $ triode, carries 3.25 IA; short under the 8 um diode, so s rises at the cold corners; W sets the sinks' margin
XMT5B mt5a  g5    mt5b  VSS sg13_lv_nmos w=1.035u l=0.5u  ng=3
XMT5C mt5b  g5    VSS   VSS sg13_lv_nmos w=1.035u l=0.5u  ng=3

XSWD  pbnc  PD    VDD   VDD sg13_lv_pmos w=4.5u  l=0.13u       $ PD switch, 2.25 uA
XMPD  VBNC  VBP   pbnc  VDD sg13_lv_pmos w=1.85u l=1u          $ one folding-source finger
XMD   VBNC  VBNC  mda   VSS sg13_lv_nmos w=5.16u  l=0.5u  ng=3 $ sink-cascode diode, one unit, 3 x 3
XMDB  mda   VBNC  mdb   VSS sg13_lv_nmos w=5.16u  l=0.5u  ng=3
XMDC  mdb   VBNC  s     VSS sg13_lv_nmos w=5.16u  l=0.5u  ng=3

XSWO  pcmo  PD    VDD   VDD sg13_lv_pmos w=9u    l=0.13u       $ PD switch, 4.5 uA
XMPO  g7    VBP   pcmo  VDD sg13_lv_pmos w=3.7u  l=1u   ng=2   $ two folding-source fingers
XMD7  g7    g7    md7a  VSS sg13_lv_nmos w=10.32u l=0.5u  ng=6 $ sink-cascode diode, two units, 3 x 3
XMD7B md7a  g7    md7b  VSS sg13_lv_nmos w=10.32u l=0.5u  ng=6
XMD7C md7b  g7    VCMO  VSS sg13_lv_nmos w=10.32u l=0.5u  ng=6
XMT7  VCMO  g7    mt7a  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6 $ triode, minimum-length units, so VCMO rises at the cold corners and falls at the hot ones; W/L sets the cascodes' margin
XMT7B mt7a  g7    mt7b  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7C mt7b  g7    mt7c  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7D mt7c  g7    mt7d  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7E mt7d  g7    mt7e  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7F mt7e  g7    mt7f  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7G mt7f  g7    mt7g  VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6
XMT7H mt7g  g7    s     VSS sg13_lv_nmos w=5.7u   l=0.13u ng=6

* VBN: one fixed-sink finger under a sink-cascode unit gated by VBNC
XSWN  pbn   PD    VDD   VDD sg13_lv_pmos w=2.2u  l=0.13u       $ PD switch, 1.1 uA
XMPN  VBN   VBP   pbn   VDD sg13_lv_pmos w=0.92u l=1u          $ half folding-source finger
XMNC  VBN   VBNC  mnca  VSS sg13_lv_nmos w=2.58u  l=0.5u  ng=3 $ sink-cascode, half unit, 3 x 3
XMNCB mnca  VBNC  mncb  VSS sg13_lv_nmos w=2.58u  l=0.5u  ng=3
XMNCC mncb  VBNC  snk   VSS sg13_lv_nmos w=2.58u  l=0.5u  ng=3
XMN   snk   VBN   VSS   VSS sg13_lv_nmos w=4.5u  l=8u          $ one fixed-sink finger, 1.1 uA

* ------------------------------------------------------------------------------
* VBCG: common-gate diode on a folding-source self-cascode pair
* ------------------------------------------------------------------------------
* f replicates the folding node from VDD, so IFP sits one folding-source
* saturation voltage plus margin below VDD.
XMT9  f     g9    mt9a  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3 $ triode, carries 0.5 IA; W/L shares VDD - VCMO between the folding sources and the common-gate devices
XMT9B mt9a  g9    mt9b  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMT9C mt9b  g9    mt9c  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMT9D mt9c  g9    mt9d  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMT9E mt9d  g9    mt9e  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMT9F mt9e  g9    mt9f  VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMT9G mt9f  g9    VDD   VDD sg13_lv_pmos w=0.45u  l=0.5u  ng=3
XMD9  g9    g9    md9a  VDD sg13_lv_pmos w=1.38u  l=1u    ng=3 $ folding-source diode, quarter finger, 3 x 3
XMD9B md9a  g9    md9b  VDD sg13_lv_pmos w=1.38u  l=1u    ng=3
XMD9C md9b  g9    f     VDD sg13_lv_pmos w=1.38u  l=1u    ng=3
XSW9  g9    PDB   d9    VSS sg13_lv_nmos w=0.5u  l=0.13u       $ PD switch
XMS9  d9    VBN   VSS   VSS sg13_lv_nmos w=2.25u l=8u          $ 0.56 uA, half fixed-sink finger
XMG   VBCG  VBCG  mga   VDD sg13_lv_pmos w=3.87u  l=0.25u ng=3 $ common-gate diode, quarter unit, 3 x 3
XMGB  mga   VBCG  mgb   VDD sg13_lv_pmos w=3.87u  l=0.25u ng=3
XMGC  mgb   VBCG  f     VDD sg13_lv_pmos w=3.87u  l=0.25u ng=3
XSWG  VBCG  PDB   dcg   VSS sg13_lv_nmos w=0.5u  l=0.13u       $ PD switch
XMGN  dcg   VBN   VSS   VSS sg13_lv_nmos w=2.25u l=8u          $ 0.56 uA, half fixed-sink finger

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XCLA  vgn   PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ multiplier gate line
XCLT  VTAIL PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLI  VCMI  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLR  cmref PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLC  VCAS  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLN  VBN   PD  VSS VSS sg13_lv_nmos w=1u   l=0.13u            $ sink gates
XCLD  VBNC  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCL1  g1    PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCL3  g3    PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCL5  g5    PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCL7  g7    PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLO  VCMO  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLP  VBP   PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCLG  VBCG  PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCL9  g9    PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCLE  xcmi  PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends bias
