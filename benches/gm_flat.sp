Lilbeat op-amp input transconductance over common mode
* Rows gm_flat and vce_cm. One op-amp with its own bias blocks; a slow servo holds OUT at
* AVDD/2 while the common mode sweeps 0 V to AVDD, and the open-loop gain at 10 kHz (above the
* dominant pole, gm / (2 pi f Cc)) stands for the input transconductance, follower gain included.
* The post script gives the spread and the largest VCE and reverse VBE of every npn13G2.

* supplies and enables
VAVDD avdd 0 {vdd}
VMID mid 0 {vdd/2}
VENH enh 0 {vdd}
VENHB enhb 0 0

* bias as in the amplifier; the spare outputs into op-amp input diodes
XPTAT avdd 0 enh enhb ib1 ib2 ib3 ib4 lb_ptat
XSWB avdd 0 ib4 enh enhb vsw vcq lb_swbias
XMD2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* device under test
XDUT inp inn out avdd 0 ib1 vsw vcq enh enhb lb_opamp

* common mode, test signal on INP
VCM cm 0 {vdd/2}
VIN inp cm dc 0 ac 1

* servo: INN = CM + (OUT - MID) at DC, INN = CM above a few uHz
ESERVO sv cm out mid 1
RSERVO sv inn 10k
CSERVO inn cm 1

* load as seen by an input op-amp
RLOAD out mid 100k
CLOAD out 0 2p

.control
set num_threads=1
* Newton first: the servo's 1 F holds OUT only in a DC solution. Where Newton fails, a 200 us
* transient stands in and the post script rejects any point where the servo lost OUT.
optran 1 1 1 0.1u 200u 0
set wr_singlescale
set wr_vecnames
op
let vmax = v(avdd)

* junction voltages over the whole sweep
dc vcm 0 $&vmax 0.02
write gm_flat_dc.raw

* gain at 10 kHz at 34 common-mode points
setplot const
let vmax = op1.vmax
let n = 34
let cmv = vector(n)
let gmv = vector(n)
let outv = vector(n)
let i = 0
while i < n
  let x = vmax * i / (n - 1)
  alter vcm dc = $&x
  op
  let const.cmv[const.i] = v(inp)
  let const.outv[const.i] = v(out) - v(mid)
  ac lin 1 10k 10k
  let const.gmv[const.i] = mag(v(out))
  setplot const
  let i = i + 1
end
setplot new
let cm = const.cmv
let a10k = const.gmv
let out_err = const.outv
setscale cm
wrdata gm_flat.dat a10k out_err
.endc
.end
