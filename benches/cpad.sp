* burin active diode on a flipped PEH

.param voc=1.2
.param ip={2*3.14159265*150*60e-9*voc}

* supplies through 1 ohm and 100 nF
vsuph suph 0 {vddh}
rsuph suph vddh 1
csuph vddh 0 100n
vsup sup 0 {vdd}
rsup sup vdd 1
csup vdd 0 100n

* bias, the unused outputs into receiver diodes
xbias vddh 0 ib_cpad ib_hyst ib_sh ib_pd ib_tb burin_bias
xdhyst ib_hyst ib_hyst 0 0 sg13_hv_nmos w=1u l=4u
xdsh ib_sh ib_sh 0 0 sg13_hv_nmos w=1u l=4u
xdpd ib_pd ib_pd 0 0 sg13_hv_nmos w=4u l=2u
xdtb ib_tb ib_tb 0 0 sg13_hv_nmos w=4u l=2u

* PEH
ipeh vn vp sin(0 {ip} 150)
cp vp vn 60n
rp vp vn 5meg

* cross-coupled bridge onto vnvc_b
xna vn vp 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
xnb vp vn 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
xpa vnvc_b vn vp vnvc_b sg13_hv_pmos w=400u l=0.45u ng=40
xpb vnvc_b vp vn vnvc_b sg13_hv_pmos w=400u l=0.45u ng=40
rsense vnvc_b vnvc 1

xcpad vnvc vrec vddh vdd 0 ib_cpad zc burin_cpad

* CREC with the average gated load
crec vrec crecx 1u
rcrec crecx 0 0.1
rload vrec 0 68k

* zc into an lv inverter, as at the flip timer
* zcl carries its wire. Unloaded, it stopped ngspice as the Schmitt output crossed.
xzp zcl zc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xzn zcl zc 0 0 sg13_lv_nmos w=0.15u l=0.13u
czcl zcl 0 2f

* flip: a 5.76 us one-shot on zc rising closes the coil across the PEH
bzc zcbuf 0 v=v(zc)
rzd zcbuf zcd 8.31k
czd zcd 0 1n
bfl fl 0 v=u(v(zc)-{vdd/2})*u({vdd/2}-v(zcd))
sfl vp lx fl 0 flipsw
lcoil lx ly 56u
rcoil ly vn 3.06

* Damp the coil so that opening the ideal switch on a residual current stays solvable.
rdamp lx ly 2k
cdamp vp lx 20p
.model flipsw sw vt=0.5 vh=0.1 ron=0.5 roff=1e12

* current an ideal diode would carry
biz iz 0 v={ip}*sin(2*3.14159265*150*time)-v(vp,vn)/5meg

.ic v(vrec)={2*voc} v(vp)={1.6*voc} v(vn)=0 v(vnvc)={1.6*voc} v(vnvc_b)={1.6*voc}

.control
save v(zc) v(iz) v(vnvc_b) v(vnvc)
tran 1u 10.8m
meas tran t_zero0 when v(iz)=0 cross=3
meas tran t_zero when v(iz)=0 cross=4
meas tran t_zc when v(zc)=0.6 rise=3
let zc_delay_us = (t_zc - t_zero)*1e6
let isense = v(vnvc_b) - v(vnvc)
let irev = -isense*(isense lt 0)
let ifwd = isense*(isense gt 0)
let t_from = t_zero - 500u
let t_to = t_zc + 20u
meas tran q_rev integ irev from=$&t_from to=$&t_to
meas tran q_half integ ifwd from=$&t_zero0 to=$&t_zero
let q_rev_pc = q_rev*1e12
let q_half_nc = q_half*1e9
let q_rev_ppm = q_rev/q_half*1e6

* count zc rises against current reversals, so that ringing into zc shows
let zhigh = v(zc) gt 0.6
let n = length(zhigh)
let zc_rises = mean(zhigh[1,n-1] gt zhigh[0,n-2])*(n-1)
let iflow = v(iz) gt 0
let late = time gt 100u
let reversals = mean((iflow[1,n-1] ne iflow[0,n-2])*late[1,n-1])*(n-1)
let zc_extra = zc_rises - reversals

echo "zc_delay_us = $&zc_delay_us"
echo "q_rev_pc = $&q_rev_pc"
echo "q_half_nc = $&q_half_nc"
echo "q_rev_ppm = $&q_rev_ppm"
echo "zc_rises = $&zc_rises"
echo "zc_extra = $&zc_extra"
.endc
.end
