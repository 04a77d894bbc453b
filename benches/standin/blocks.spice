* Behavioural stand-ins of the lane's blocks (ngspice B-sources and XSPICE digital models), with the
* same names and ports as cells/*.spice. They close the lane's top level and its bench before the
* transistor blocks exist. Only benches/standin/lane_standin.sp uses them; no signoff bench does.
* Levels follow the lane plan: pad mid ~0.79 VDD, CML CM ~1.42 V, summing node at vcms = 0.75 VDD.

.model sb_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=30p t_fall=30p)
.model sb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_inv d_inverter(rise_delay=5p fall_delay=5p)

.subckt sst_drv din dout vdd vss
* non-inverting driver, 50 ohm out, edges from the input's
B1 x vss V = v(vdd,vss)*(0.5+0.5*tanh(20*(v(din,vss)-0.5*v(vdd,vss))))
R1 x dout 50
.ends sst_drv

.subckt rx_term pad vdd vss
R1 pad vdd 50
.ends rx_term

.subckt vref_gen vref vdd vss
* mid-level of '1' = VDD and '0' = VDD*70/120: 0.7917 VDD
R1 vdd vref 2083
R2 vref vss 7917
C1 vref vss 10p
.ends vref_gen

.subckt bias_gen vbn vcas vcm vcms vdd vss
R1 vdd vbn 7k
R2 vbn vss 8k
R3 vdd vcas 1k
R4 vcas vss 3k
R5 vdd vcm 1k
R6 vcm vss 3.8k
R7 vdd vcms 1k
R8 vcms vss 3k
.ends bias_gen

.subckt rx_in in ref outp outn vbn vdd vss
* gain ~0.6, soft limit, 250 ohm outputs, CM 1.42 V
B1 xp vss V = 1.42 + 0.15*tanh(2*v(in,ref))
B2 xn vss V = 1.42 - 0.15*tanh(2*v(in,ref))
R1 xp outp 250
R2 xn outn 250
C1 outp vss 100f
C2 outn vss 100f
.ends rx_in

.subckt cr_diff inp inn outp outn vcm vss
C1 inp outp 100f
C2 inn outn 100f
R1 outp vcm 300
R2 outn vcm 300
.ends cr_diff

.subckt dly_line inp inn outp outn ld3 ld2 ld1 ld0 vbn vdd vss
* one UI of pure delay and a 2 GHz pole
B0 d0 vss V = v(inp,inn)
R0 d0 d1 50
T1 d1 vss ap vss Z0=50 TD=500p
R1 ap vss 50
B1 xp vss V = 1.42 + v(ap,vss)
B2 xn vss V = 1.42 - v(ap,vss)
R2 xp outp 250
R3 xn outn 250
C1 outp vss 300f
C2 outn vss 300f
.ends dly_line

.subckt summer cp cn pp pn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd vss
* weights k/15 with sign bit 4 (1 = negative); full-scale gain 1
Bgc gc vss V = (v(c4,vss)>0.9 ? -1 : 1)*((v(c3,vss)>0.9)*8+(v(c2,vss)>0.9)*4+(v(c1,vss)>0.9)*2+(v(c0,vss)>0.9))/15
Bgp gp vss V = (v(p4,vss)>0.9 ? -1 : 1)*((v(p3,vss)>0.9)*8+(v(p2,vss)>0.9)*4+(v(p1,vss)>0.9)*2+(v(p0,vss)>0.9))/15
Bgl gl vss V = (v(fl4,vss)>0.9 ? -1 : 1)*((v(fl3,vss)>0.9)*8+(v(fl2,vss)>0.9)*4+(v(fl1,vss)>0.9)*2+(v(fl0,vss)>0.9))/15
Bgr gr vss V = (v(fr4,vss)>0.9 ? -1 : 1)*((v(fr3,vss)>0.9)*8+(v(fr2,vss)>0.9)*4+(v(fr1,vss)>0.9)*2+(v(fr0,vss)>0.9))/15
Bs d vss V = v(gc)*v(cp,cn)+v(gp)*v(pp,pn)+v(gl)*v(flp,fln)+v(gr)*v(frp,frn)
B1 xp vss V = v(vcms,vss) + 0.5*v(d)
B2 xn vss V = v(vcms,vss) - 0.5*v(d)
R1 xp sump 300
R2 xn sumn 300
C1 sump vss 250f
C2 sumn vss 250f
.ends summer

.subckt ladder t4 t3 t2 t1 t0 thp thn vcms vdd vss
* 0..310 mV in 32 steps of 10 mV about vcms
Bt x vss V = 0.01*((v(t4,vss)>0.9)*16+(v(t3,vss)>0.9)*8+(v(t2,vss)>0.9)*4+(v(t1,vss)>0.9)*2+(v(t0,vss)>0.9))
B1 thp vss V = v(vcms,vss) + 0.5*v(x)
B2 thn vss V = v(vcms,vss) - 0.5*v(x)
.ends ladder

.subckt slicer inp inn thp thn clk q qb vdd vss
Bc x vss V = (v(inp,inn) - v(thp,thn)) > 0 ? 1.8 : 0
Ab1 [x clk] [dx dclk] sb_adc
Aff dx dclk NULL NULL dq dqb sb_dff
Ab2 [dq dqb] [q qb] sb_dac
.ends slicer

.subckt demux qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vdd vss
* shift four even and four odd bits on ck falling (qe settles after ck rising, qo after ckb rising,
* so each shift takes the odd bit before the even one), load the words on ck250 rising, which
* follows a ck rising edge, half a ck period away from the shifts; w0 oldest
Ab [qe qo qx ckb ck250] [de do dx dck d250] sb_adc
Ae0 de dck NULL NULL ev0 ev0b sb_dff
Ae1 ev0 dck NULL NULL ev1 ev1b sb_dff
Ae2 ev1 dck NULL NULL ev2 ev2b sb_dff
Ae3 ev2 dck NULL NULL ev3 ev3b sb_dff
Ao0 do dck NULL NULL od0 od0b sb_dff
Ao1 od0 dck NULL NULL od1 od1b sb_dff
Ao2 od1 dck NULL NULL od2 od2b sb_dff
Ao3 od2 dck NULL NULL od3 od3b sb_dff
Ax0 dx dck NULL NULL X0 X0b sb_dff
Ax1 X0 dck NULL NULL X1 X1b sb_dff
Ax2 X1 dck NULL NULL X2 X2b sb_dff
Ax3 X2 dck NULL NULL X3 X3b sb_dff
Aw0 od3 d250 NULL NULL dw0 dw0b sb_dff
Aw1 ev3 d250 NULL NULL dw1 dw1b sb_dff
Aw2 od2 d250 NULL NULL dw2 dw2b sb_dff
Aw3 ev2 d250 NULL NULL dw3 dw3b sb_dff
Aw4 od1 d250 NULL NULL dw4 dw4b sb_dff
Aw5 ev1 d250 NULL NULL dw5 dw5b sb_dff
Aw6 od0 d250 NULL NULL dw6 dw6b sb_dff
Aw7 ev0 d250 NULL NULL dw7 dw7b sb_dff
Ax4 X3 d250 NULL NULL dy0 dy0b sb_dff
Ax5 X2 d250 NULL NULL dy1 dy1b sb_dff
Ax6 X1 d250 NULL NULL dy2 dy2b sb_dff
Ax7 X0 d250 NULL NULL dy3 dy3b sb_dff
Ad [dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dy0 dy1 dy2 dy3] [w0 w1 w2 w3 w4 w5 w6 w7 e0 e1 e2 e3] sb_dac
.ends demux

.subckt clk_rx in outp outn vbn vdd vss
* limiter against the pad's own mean (RC low-pass)
R1 in m 20k
C1 m vss 20p
B1 xp vss V = 1.42 + 0.2*tanh(20*v(in,m))
B2 xn vss V = 1.42 - 0.2*tanh(20*v(in,m))
R2 xp outp 300
R3 xn outn 300
C2 outp vss 30f
C3 outn vss 30f
.ends clk_rx

.subckt clk_dly inp inn outp outn cd4 cd3 cd2 cd1 cd0 vbn vdd vss
* stand-in: a fixed delay {tdck} (the code pins are not modelled)
B0 d0 vss V = v(inp,inn)
R0 d0 d1 50
T1 d1 vss ap vss Z0=50 TD={tdck}
R1 ap vss 50
B1 outp vss V = 1.42 + v(ap,vss)
B2 outn vss V = 1.42 - v(ap,vss)
.ends clk_dly

.subckt clk_buf inp inn rstb ck ckb ck500 ck250 ck125 vdd vss
Bc x vss V = v(inp,inn) > 0 ? 1.8 : 0
Ab [x rstb] [dx drst] sb_adc
Ai dx dxb sb_inv
Ar drst drstb sb_inv
A2 q2b dx NULL drstb q2 q2b sb_dff
A4 q4b q2b NULL drstb q4 q4b sb_dff
A8 q8b q4b NULL drstb q8 q8b sb_dff
Ad [dx dxb q2 q4 q8] [ck ckb ck500 ck250 ck125] sb_dac
.ends clk_buf
