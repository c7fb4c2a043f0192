* vco: current-starved three-stage ring with a 4-bit MIM band bank

.subckt vco VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS

* enable inverter
xen_p ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control voltage to current
* The chain below is three identical copies in parallel, switches and off pulls included, so
* every reference voltage and Kvco stay as with one copy while the mirror's noise power falls to
* a third (its jitter at ss fell from 11.0 to 5.5 ps in the noise bench of 2c10044). Four copies would cost
* 0.70 mW more at tt and take the loop past its 2.7 mW; three cost 0.47 mW (DC runs at the lock
* point, in the drawn oscillator's record). We repeat devices rather than widen them: a wider NB
* diode fell into another model bin and moved its mirror by 9.5%, and one switch for a wider
* chain cut the slope by 11%. Each resistor is repeated too, since a res_high_po strip of a third
* of the length is not a third of the resistance (its heads).
* lvt at W/L = 80 runs in weak inversion, so Vgs stays near 0.5 V and 1/gm is under a third of Rd
* even at Vctrl = 0.6 V
xvi_0 PB VCTRL SD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xvi_1 PB VCTRL SD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xvi_2 PB VCTRL SD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Rd = 11.9 kOhm a copy sets Kvco
xrd_0 SD RD VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrd_1 SD RD VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrd_2 SD RD VSS sky130_fd_pr__res_high_po w=0.69 l=24
* enable switch, Ron under 1% of the resistors
xsw_d_0 RD EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_d_1 RD EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_d_2 RD EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain compensation
* Two stacked lvt devices conduct from about Vctrl = 1 V (0.6 uA at tt, 3 uA at 1.2 V), which
* offsets the ring's own compression at the top of the window (without them Kvco falls by 20%
* there at ss). They turn on earlier when hot, where the compression is worst, and 14.7 kOhm
* a copy limits them above the window.
xvs1_0 PB VCTRL SS1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs1_1 PB VCTRL SS1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs1_2 PB VCTRL SS1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs2_0 SS1 SS1 SS2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs2_1 SS1 SS1 SS2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs2_2 SS1 SS1 SS2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs_0 SS2 RD VSS sky130_fd_pr__res_high_po w=0.69 l=30
xrs_1 SS2 RD VSS sky130_fd_pr__res_high_po w=0.69 l=30
xrs_2 SS2 RD VSS sky130_fd_pr__res_high_po w=0.69 l=30

* offset current
* About 25 uA a copy through 43 kOhm holds each band's tuning ratio to 1.3 to 1.55, so Kvco stays
* in the range the converter trim can follow. Without it one band would span about four to one
* over the window.
xro_0 PB RO VSS sky130_fd_pr__res_high_po w=0.69 l=90
xro_1 PB RO VSS sky130_fd_pr__res_high_po w=0.69 l=90
xro_2 PB RO VSS sky130_fd_pr__res_high_po w=0.69 l=90
* enable switch
xsw_o_0 RO EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_o_1 RO EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_o_2 RO EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirrors
* Every PMOS here and in the ring is lvt at its minimum L of 0.35 um. The standard pfet at 0.3 um
* has |Vth| = 0.94 V (pfet gm/ID table, tt, L = 0.3) and would leave the control NMOS no drain
* headroom at Vctrl = 1.2 V.
* mirrored to the starving PMOS at 1:8.5 a copy (1:2.83 for the three)
xpb_0 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_2 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* off pulls wide enough to stop the ring within about 2 ns of EN falling
xpb_off_0 PB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_off_1 PB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_off_2 PB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_0 NB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_1 NB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_2 NB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:7 to the starving devices a copy (1:2.33 for the three)
xnb_0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_2 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_off_0 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_off_1 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_off_2 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 1
* Wide starving devices keep Vdsat low, so they stay saturated over more of the swing and their
* drain charge speeds the first part of each edge (band 0 at ss gains about 15%). The NMOS are 1:7
* to one copy's diode; the PMOS are 68 um, 8.5 times one copy's, because at 56 um each node rose
* more slowly than it fell (R1 high for 46.5% of the cycle at tt) and band 0 at ss and -40 C read
* 1.09 GHz on the extracted ring once the band switches were widened.
xps1 VP1 PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=8 ad=9.86 as=12.325 pd=70.32 ps=87.9
xpi1 R1 R3 VP1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* inverters 4 and 8 um wide, two fingers each so that one drain strip sits on the node; the NMOS
* at L = 0.15 um, since at 0.3 um its gate and the node's wiring held band 0 at ss to 0.88 GHz
* after extraction (at 0.15 um, 1.08 GHz on the same layout)
xni1 R1 R3 VN1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xns1 VN1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9

* stage 2
xps2 VP2 PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=8 ad=9.86 as=12.325 pd=70.32 ps=87.9
xpi2 R2 R1 VP2 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xni2 R2 R1 VN2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xns2 VN2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9

* stage 3
xps3 VP3 PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=8 ad=9.86 as=12.325 pd=70.32 ps=87.9
xpi3 R3 R2 VP3 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xni3 R3 R2 VN3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xns3 VN3 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9

* hold R1 high and R2 low while disabled
* EN rising then starts the ring from a fixed state. Holding R1 high puts the one conflicting stage's
* leakage through the narrower starving NMOS.
xhold_p R1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n R2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bank on R1
* Bits 0 to 3 are 1, 2, 4 and 8 units of 2 x 2 um (11.2 fF each at ss with high C). Each switch
* is sized for Ron x C of at most 40 ps with its own bit's capacitor at ss, 125 C and 1.71 V,
* against a stage delay near 150 ps, so every bit is fully switched in (Ron from a DC run at
* that corner: 3.21 kOhm at 0.5 um, 1.67 kOhm at 0.84 um, 852 Ohm at 1.5 um, giving 36, 38, 38
* and 38 ps). A wider switch would only add open-switch junction to band 0. Bit 3 is two 1.5 um
* instances, because the 3 to 5 um bin of nfet_01v8 at L = 0.15 fails its parameter check at ss.
xc1_0_0 R1 B1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_0 B1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1_1_0 R1 B1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_1_1 R1 B1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_1 B1_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1_2_0 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_1 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_2 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_3 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_2 B1_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc1_3_0 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_1 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_2 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_3 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_4 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_5 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_6 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_3_7 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_3_0 B1_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1_3_1 B1_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* band bank on R2
xc2_0_0 R2 B2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_0 B2_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2_1_0 R2 B2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_1_1 R2 B2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_1 B2_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2_2_0 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_1 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_2 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_3 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_2 B2_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc2_3_0 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_1 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_2 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_3 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_4 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_5 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_6 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3_7 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_3_0 B2_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2_3_1 B2_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* band bank on R3
xc3_0_0 R3 B3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_0 B3_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3_1_0 R3 B3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_1_1 R3 B3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_1 B3_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3_2_0 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_1 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_2 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_3 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_2 B3_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc3_3_0 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_1 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_2 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_3 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_4 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_5 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_6 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3_7 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_3_0 B3_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3_3_1 B3_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output squaring
* lvt at the ring inverters' lengths, so its threshold follows the ring's switching point over
* the corners; the standard-threshold inverter used before sat on R1's slow edge away from that
* point and left OUT at 53.7% at tt and 56.1% at ss. P/N of 2/1.03 centres OUT on the extracted
* ring with div2 and out_buffer as load (the drawn oscillator's record, output duty): 49.3 to
* 50.4% over its ten cases, against 49.1 to 50.6% at 1.6/0.79, for 0.9% less band 0 at ss and
* -40 C. Under 1.2 um the PMOS could not drive that load at band 0 at ss.
xop OUT R1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon OUT R1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64

* no wire loads: the drawn oscillator's own are read from its extraction (layout/vco.py)
.ends vco
