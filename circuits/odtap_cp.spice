* odtap_cp: mismatch-compensated charge pump with its fallback, trim and reset
*
* Function
*   Sources (UP) and sinks (DN) a current Icp into VCTRL, the loop capacitor node. With COMP = 1
*   a replica pump and an error amplifier force the sink current onto the source current at the
*   present VCTRL; with COMP = 0 the sink is a plain mirror (fallback). TRIM2:0 scales Icp; VRST
*   pulls VCTRL to VDD (minimum line delay). UP raises VCTRL; raising VCTRL shortens the delay.
*
* VCTRL window (a design constant that the line and pump benches use)
*   VCTRL_LO = 0.50 V, VCTRL_HI = 1.20 V: the range in which the pump holds its currents.
*
* Topology
*   Units: the pump is built of 2.5 uA unit current sources. IBCP (10 uA, a sink in odtap_bias)
*   pulls from the PMOS diode MPB (4 units). Every PMOS source unit shares IBCP's gate (or a
*   trim gate PBk), every NMOS sink unit shares NB (or a trim gate NBk).
*   Trim: 4 fixed units plus 1, 2, 4 units switched by TRIM0, TRIM1, TRIM2 (binary, TRIM0 the
*   LSB): Icp = (4 + code) * 2.5 uA for IBCP = 10 uA. A trimmed-off unit has its gate held at
*   VDD (PMOS) or VSS (NMOS) and its gate net cut from the bias by a transmission gate. The main
*   pump and the replica use the same gate nets, so both follow the code.
*   Main pump, current steering: the source units (drain node MA) and the sink units (MB) always
*   conduct; a pair of switches steers each current into VCTRL or into VDUM, a node that a unity
*   buffer holds at VCTRL. UPB drives the main PMOS switch (MSUM), UP the dummy one (MSUD); DN
*   drives the main NMOS switch (MSDM), DNB the dummy one (MSDD). Steering keeps the large unit
*   devices conducting and their drains near VCTRL, so no unit node is left to charge-share
*   with VCTRL (the charge pump errors and topologies of DLL-based Fractional-N Frequency
*   Synthesizers, 5.5.1 and 5.5.2, compare drain, gate and source switching).
*   Replica and error amplifier (COMP = 1): a copy of the main pump, its switches always on,
*   drives VREP. The error amplifier compares VREP with VCTRL and drives the sinks' common gate
*   NB, so the replica's sink current equals its source current at VREP = VCTRL; the main sink
*   shares NB, so the main DN current equals the main UP current at the present VCTRL. This is
*   the error-amplifier correction of Configurable frequency synthesizer for large scale physics
*   experiments, 3.4.2 (equation 3.26 gives the phase error that the mismatch causes, figures
*   3.16-3.18 the calibrated pump), with the amplifier acting continuously on an always-on
*   replica instead of during the equal-level intervals of UP and DN; and the active pump of
*   DLL-based Fractional-N Frequency Synthesizers, 5.5.2 (figure 5.5.3).
*   The amplifier and the replica's sink form a two-stage loop: the amplifier (first stage, a
*   complementary-input OTA: an lvt PMOS pair with an NMOS mirror and an lvt NMOS pair with a
*   PMOS mirror, outputs joined at X) drives NB, the replica sink (second stage) drives VREP.
*   It is compensated by a Miller capacitor XCC (cap_mim_m3_1) from NB to VREP with a nulling
*   resistor XRZ (res_high_po_0p35) in series.
*   VDUM buffer: the same complementary-input OTA, twice as strong per side, as a unity follower
*   of VCTRL, with XCD (cap_mim_m3_1) on VDUM.
*   Fallback (COMP = 0): NB is taken through a transmission gate from the NMOS diode MFN (4
*   units) that a 4-unit copy of IBCP's PMOS feeds; the amplifier's output X is cut from NB.
*   The amplifier and replica keep running (they are not powered down).
*   Reset: VRST high turns on MRST, a PMOS from VDD to VCTRL.
*
* Pins
*   VDD    inout  supply
*   VSS    inout  ground
*   UP     in     high: source Icp into VCTRL (drives the dummy PMOS switch)
*   UPB    in     complement of UP (drives the main PMOS switch)
*   DN     in     high: sink Icp from VCTRL (drives the main NMOS switch)
*   DNB    in     complement of DN (drives the dummy NMOS switch)
*   COMP   in     1: compensated (replica and amplifier set NB); 0: fallback mirror
*   TRIM0  in     trim code bit 0 (LSB); Icp = (4 + code) * 2.5 uA at IBCP = 10 uA
*   TRIM1  in     trim code bit 1
*   TRIM2  in     trim code bit 2 (MSB); code 4 = 20 uA is the default
*   VRST   in     1: pull VCTRL up to VDD
*   IBCP   in     pump reference current: odtap_bias sinks 10 uA from this diode-connected PMOS
*   IBAMP  in     amplifier reference current: odtap_bias sinks 10 uA from this diode
*   VCTRL  inout  pump output, the loop capacitor and the line's control input
*   All controls are full-swing CMOS levels.
*
* Sizes and why
*   PMOS source unit: pfet_01v8_lvt w=4 l=2 (2.5 uA). lvt keeps the diode's gate near VDD - 0.77 V,
*     inside odtap_bias's output range; l=2 gives the output resistance (the unit's current
*     moves about 2% from VCTRL_LO to VCTRL_HI at tt); w=4 keeps its saturation voltage low for
*     VCTRL_HI at VDD = 1.71 V. MPB is 4 units (10 uA).
*   NMOS sink unit: nfet_01v8 w=2 l=2 (2.5 uA at NB near 0.70 V). NB this low keeps the
*     amplifier's PMOS half in saturation at VCTRL_LO; its gate area sets the load that the
*     amplifier's compensation has to drive (22 units at code 7).
*   Main and dummy switches: pfet_01v8_lvt w=1 l=0.35 (the lvt minimum length) and
*     nfet_01v8_lvt w=0.5 l=0.15: low thresholds so that each conducts across the window;
*     small, so each input presents a small load (see Input capacitance). The replica's
*     always-on switches are the same devices, so the replica's units see the main pump's
*     drain voltages.
*   Error amplifier: 5 uA per half (IBAMP mirrored 1:2 in 2.5 uA units); pairs lvt w=4 l=0.5,
*     the PMOS pair's body on its common source (no body effect, for the top of the window).
*   Compensation: XCC 22 x 22 um (about 1 pF), XRZ 0p35 x 8 um (about 8 kOhm, a little above
*     1/gm of the replica sink, which moves the right-half-plane zero into the left half).
*   VDUM buffer: 20 uA per half, pairs m=4; XCD 16 x 16 um (about 0.5 pF).
*   TGs and pull-ups/downs of the trim nets: minimum size (they carry no DC current).
*   VRST switch: pfet_01v8 w=1 l=0.15.
*
* Input capacitance (charge drawn over a 0 -> VDD step at tt, VCTRL = 0.85 V, scratch run):
*   UP and UPB about 1.1 fF each, DN and DNB about 0.4 fF each.
*
* Figures simulated (see the end of this header for runs and corners)
*   (to be filled)
.subckt odtap_cp VDD VSS UP UPB DN DNB COMP TRIM0 TRIM1 TRIM2 VRST IBCP IBAMP VCTRL
* ---- control inverters
XMITRIM0P TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM0N TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIM1P TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM1N TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIM2P TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIM2N TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICOMPP COMPB COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICOMPN COMPB COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVRSTP VRSTB VRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIVRSTN VRSTB VRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- pump reference: IBCP pulls from the diode PB (4 units = 10 uA)
XMPB IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- trim gate nets: PBk = PB or VDD, NBk = NB or VSS
XMTP0N IBCP TRIM0 PB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP0P IBCP TRIM0B PB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP0U PB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0N NB TRIM0 NB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0P NB TRIM0B NB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0D NB0 TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1N IBCP TRIM1 PB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1P IBCP TRIM1B PB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1U PB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1N NB TRIM1 NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1P NB TRIM1B NB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1D NB1 TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2N IBCP TRIM2 PB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2P IBCP TRIM2B PB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2U PB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2N NB TRIM2 NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2P NB TRIM2B NB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2D NB2 TRIM2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- main pump: current sources steered to VCTRL or to VDUM
XMMUF MA IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMU0 MA PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMU1 MA PB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMU2 MA PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMDF MB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD0 MB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD1 MB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD2 MB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local switch drivers: every input sees one equal inverter
XMDUP GUM UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDUN GUM UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDUBP GUD UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDUBN GUD UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDD1P DNI DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDD1N DNI DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDD2P GDM DNI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDD2N GDM DNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDDB1P DNBI DNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDDB1N DNBI DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDDB2P GDD DNBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDDB2N GDD DNBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSUM VCTRL GUM MA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSUD VDUM GUD MA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSDM VCTRL GDM MB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSDD VDUM GDD MB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- replica pump: always on, output VREP
XMRUF RA IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRU0 RA PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRU1 RA PB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRU2 RA PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDF RB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD0 RB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD1 RB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD2 RB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSU VREP VSS RA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSD VREP VDD RB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- fallback NMOS diode (COMP = 0): 4 units fed by a 4-unit copy of PB
XMFP NF IBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NB selection: amplifier output X (COMP = 1) or fallback diode NF (COMP = 0)
XMCXN X COMP NB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCXP X COMPB NB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCFN NF COMPB NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCFP NF COMP NB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- amplifier bias from IBAMP
XMPA IBAMP IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAN NBA IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA NBA NBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- error amplifier: complementary inputs, G1 = VREP (non-inverting), G2 = VCTRL
XMEPT ECP IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP1 EPD VREP ECP ECP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEP2 X VCTRL ECP ECP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEPL1 EPD EPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPL2 X EPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENT ECN NBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN1 END VREP ECN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN2 X VCTRL ECN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENL1 END END VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENL2 X END VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation NB -> VREP through the nulling resistor
XRZ X RZC VSS sky130_fd_pr__res_high_po_0p35 l=8
XCC VREP RZC sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- VDUM buffer: complementary-input unity follower, G1 = VCTRL, G2 = VDUM
XMBPT BCP IBAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 BPD VCTRL BCP BCP sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBP2 VDUM VDUM BCP BCP sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBPL1 BPD BPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPL2 VDUM BPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNT BCN NBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 BND VCTRL BCN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN2 VDUM VDUM BCN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBNL1 BND BND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNL2 VDUM BND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- VRST: pull VCTRL to VDD
XMRST VCTRL VRSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads
CW_VCTRL VCTRL VSS 5f  ; 50 um of met2 from the steering switches to the pump's edge at 0.1 fF/um
CW_VDUM VDUM VSS 2f  ; 20 um of met1 from the buffer to the dummy switches at 0.1 fF/um
CW_VREP VREP VSS 3f  ; 30 um of met1 from the replica to the amplifier and C_C at 0.1 fF/um
CW_IBCP IBCP VSS 4f  ; 40 um of met1 along the PMOS unit rows at 0.1 fF/um
CW_NB NB VSS 4f  ; 40 um of met1 along the NMOS unit rows at 0.1 fF/um
CW_MA MA VSS 2f  ; 20 um of met1 joining the PMOS unit drains at 0.1 fF/um
CW_MB MB VSS 2f  ; 20 um of met1 joining the NMOS unit drains at 0.1 fF/um
CW_X X VSS 1f  ; 10 um of met1 from the amplifier to the COMP gate at 0.1 fF/um
.ends odtap_cp
