* ---------------------------------------------------------------------------
* channel.sp  coupled package-and-board channel, victim and aggressor
* ---------------------------------------------------------------------------
*
* Four 50 ohm lines lie across the board in the order vp vn ap an. Each is
* an RLGC ladder of 40 pi sections of 12.5 ps, 0.5 ns in all. Package and
* board are one uniform line whose loss per length is high, so a short
* ladder reaches the loss of a long trace and the lane transient stays
* cheap. A lumped ladder overstates attenuation by about (w*tsec)^2/8, so
* the section length is set by the 5 GHz accuracy and not by the cut-off.
*
* The series arm is L, with a DC share R0 or one parallel R-L skin branch.
* The three skin branches (corners 0.1, 0.8 and 6 GHz) take turns along
* the line, and their sum follows R = R1G*sqrt(f/1 GHz) above the DC floor.
* The shunt arm is C, and two series R-C dielectric branches (corners 1.5
* and 8 GHz) on alternate nodes sum to G = G1G*f/1 GHz. Branch values were
* fitted by least squares to those laws up to 8 GHz (skin) and 6 GHz
* (dielectric). The skin branches were then scaled together to give 7.0 dB
* of SDD21 at 1 GHz between 50 ohm ports.
*
* Only vn and ap are neighbours, so the aggressor pair couples unequally
* into the victim lines and its differential signal reaches the victim
* pair. Inductive coupling is three times the capacitive one, as in
* microstrip, so far-end crosstalk does not cancel. The skin and dielectric
* branches are not coupled, which is why FEXT nearly cancels below 300 MHz.
*
* Ideal elements only. Nothing here depends on the corner.

* ---------------------------------------------------------------------------
* Five coupled sections of the four lines
* ---------------------------------------------------------------------------
.subckt chan_cell vp0 vn0 ap0 an0 vp5 vn5 ap5 an5

* line, per section
.param chan_cells  = 8
.param chan_l      = 0.625n
.param chan_c      = 0.215p     ; dielectric branches add about 15 %

* skin, per line
.param chan_rdc    = 4
.param chan_rs1tot = 34.0
.param chan_rs2tot = 59.7
.param chan_rs3tot = 192.4
.param chan_fs1    = 0.1g
.param chan_fs2    = 0.8g
.param chan_fs3    = 6g

* dielectric, per line
.param chan_gd1tot = 10.7m
.param chan_gd2tot = 46.2m
.param chan_fd1    = 1.5g
.param chan_fd2    = 8g

* coupling vn to ap, per section
.param chan_kl     = 0.17
.param chan_cm     = 0.0125p

* per branch
.param chan_twopi  = 6.283185307
.param chan_r0     = {chan_rdc/chan_cells}
.param chan_rs1    = {chan_rs1tot/chan_cells}
.param chan_rs2    = {chan_rs2tot/chan_cells}
.param chan_rs3    = {chan_rs3tot/chan_cells}
.param chan_ls1    = {chan_rs1/(chan_twopi*chan_fs1)}
.param chan_ls2    = {chan_rs2/(chan_twopi*chan_fs2)}
.param chan_ls3    = {chan_rs3/(chan_twopi*chan_fs3)}
.param chan_rd1    = {chan_cells/chan_gd1tot}
.param chan_rd2    = {chan_cells/chan_gd2tot}
.param chan_cd1    = {1/(chan_twopi*chan_fd1*chan_rd1)}
.param chan_cd2    = {1/(chan_twopi*chan_fd2*chan_rd2)}

* line vp
Lvp1    vp0    vp1s   {chan_l}
Rsvp1   vp1s   vp1    {chan_rs1}
Lsvp1   vp1s   vp1    {chan_ls1}
Lvp2    vp1    vp2s   {chan_l}
Rvp2    vp2s   vp2    {chan_r0}
Lvp3    vp2    vp3s   {chan_l}
Rsvp3   vp3s   vp3    {chan_rs2}
Lsvp3   vp3s   vp3    {chan_ls2}
Lvp4    vp3    vp4    {chan_l}
Lvp5    vp4    vp5s   {chan_l}
Rsvp5   vp5s   vp5    {chan_rs3}
Lsvp5   vp5s   vp5    {chan_ls3}
Cvp0    vp0    0      {chan_c/2}
Cvp1    vp1    0      {chan_c}
Cvp2    vp2    0      {chan_c}
Cvp3    vp3    0      {chan_c}
Cvp4    vp4    0      {chan_c}
Cvp5    vp5    0      {chan_c/2}
Rdvp2   vp2    vp2d   {chan_rd1}
Cdvp2   vp2d   0      {chan_cd1}
Rdvp4   vp4    vp4d   {chan_rd2}
Cdvp4   vp4d   0      {chan_cd2}

* line vn
Lvn1    vn0    vn1s   {chan_l}
Rsvn1   vn1s   vn1    {chan_rs1}
Lsvn1   vn1s   vn1    {chan_ls1}
Lvn2    vn1    vn2s   {chan_l}
Rvn2    vn2s   vn2    {chan_r0}
Lvn3    vn2    vn3s   {chan_l}
Rsvn3   vn3s   vn3    {chan_rs2}
Lsvn3   vn3s   vn3    {chan_ls2}
Lvn4    vn3    vn4    {chan_l}
Lvn5    vn4    vn5s   {chan_l}
Rsvn5   vn5s   vn5    {chan_rs3}
Lsvn5   vn5s   vn5    {chan_ls3}
Cvn0    vn0    0      {chan_c/2}
Cvn1    vn1    0      {chan_c}
Cvn2    vn2    0      {chan_c}
Cvn3    vn3    0      {chan_c}
Cvn4    vn4    0      {chan_c}
Cvn5    vn5    0      {chan_c/2}
Rdvn2   vn2    vn2d   {chan_rd1}
Cdvn2   vn2d   0      {chan_cd1}
Rdvn4   vn4    vn4d   {chan_rd2}
Cdvn4   vn4d   0      {chan_cd2}

* line ap
Lap1    ap0    ap1s   {chan_l}
Rsap1   ap1s   ap1    {chan_rs1}
Lsap1   ap1s   ap1    {chan_ls1}
Lap2    ap1    ap2s   {chan_l}
Rap2    ap2s   ap2    {chan_r0}
Lap3    ap2    ap3s   {chan_l}
Rsap3   ap3s   ap3    {chan_rs2}
Lsap3   ap3s   ap3    {chan_ls2}
Lap4    ap3    ap4    {chan_l}
Lap5    ap4    ap5s   {chan_l}
Rsap5   ap5s   ap5    {chan_rs3}
Lsap5   ap5s   ap5    {chan_ls3}
Cap0    ap0    0      {chan_c/2}
Cap1    ap1    0      {chan_c}
Cap2    ap2    0      {chan_c}
Cap3    ap3    0      {chan_c}
Cap4    ap4    0      {chan_c}
Cap5    ap5    0      {chan_c/2}
Rdap2   ap2    ap2d   {chan_rd1}
Cdap2   ap2d   0      {chan_cd1}
Rdap4   ap4    ap4d   {chan_rd2}
Cdap4   ap4d   0      {chan_cd2}

* line an
Lan1    an0    an1s   {chan_l}
Rsan1   an1s   an1    {chan_rs1}
Lsan1   an1s   an1    {chan_ls1}
Lan2    an1    an2s   {chan_l}
Ran2    an2s   an2    {chan_r0}
Lan3    an2    an3s   {chan_l}
Rsan3   an3s   an3    {chan_rs2}
Lsan3   an3s   an3    {chan_ls2}
Lan4    an3    an4    {chan_l}
Lan5    an4    an5s   {chan_l}
Rsan5   an5s   an5    {chan_rs3}
Lsan5   an5s   an5    {chan_ls3}
Can0    an0    0      {chan_c/2}
Can1    an1    0      {chan_c}
Can2    an2    0      {chan_c}
Can3    an3    0      {chan_c}
Can4    an4    0      {chan_c}
Can5    an5    0      {chan_c/2}
Rdan2   an2    an2d   {chan_rd1}
Cdan2   an2d   0      {chan_cd1}
Rdan4   an4    an4d   {chan_rd2}
Cdan4   an4d   0      {chan_cd2}

* coupling vn to ap
Kc1     Lvn1   Lap1   {chan_kl}
Kc2     Lvn2   Lap2   {chan_kl}
Kc3     Lvn3   Lap3   {chan_kl}
Kc4     Lvn4   Lap4   {chan_kl}
Kc5     Lvn5   Lap5   {chan_kl}
Cm0     vn0    ap0    {chan_cm/2}
Cm1     vn1    ap1    {chan_cm}
Cm2     vn2    ap2    {chan_cm}
Cm3     vn3    ap3    {chan_cm}
Cm4     vn4    ap4    {chan_cm}
Cm5     vn5    ap5    {chan_cm/2}
.ends chan_cell

* ---------------------------------------------------------------------------
* Channel, eight cells
* ---------------------------------------------------------------------------
.subckt channel vp vn vop von ap an aop aon
X1  vp  vn  ap  an  vp1 vn1 ap1 an1 chan_cell
X2  vp1 vn1 ap1 an1 vp2 vn2 ap2 an2 chan_cell
X3  vp2 vn2 ap2 an2 vp3 vn3 ap3 an3 chan_cell
X4  vp3 vn3 ap3 an3 vp4 vn4 ap4 an4 chan_cell
X5  vp4 vn4 ap4 an4 vp5 vn5 ap5 an5 chan_cell
X6  vp5 vn5 ap5 an5 vp6 vn6 ap6 an6 chan_cell
X7  vp6 vn6 ap6 an6 vp7 vn7 ap7 an7 chan_cell
X8  vp7 vn7 ap7 an7 vop von aop aon chan_cell
.ends channel
