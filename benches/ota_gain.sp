* ----------------------------------------------------------------------------
* ota_gain.sp  open-loop gain of the OTA core, CMFB closed
* ----------------------------------------------------------------------------
* iota and igm come from vdd through rhigh (about 5 uA each at typical); cmo
* drives cmi as in pc_top. The inputs sit at vcmi behind 10 kohm of rppd.

vsup  vdd  0  {vdd}
ven   en   0  {vdd}
vcmo  vcmo 0  0.60

* bias currents
xr_iota  vdd  iota  0  rhigh w=0.5u l=39u b=0
xr_igm   vdd  igm   0  rhigh w=0.5u l=39u b=0

* differential drive at vcmi
vinp  drive_p  0  dc 0.70 ac 0.5
vinn  drive_n  0  dc 0.70 ac 0.5 180
xr_inp  drive_p  inp  0  rppd w=0.5u l=19u b=0
xr_inn  drive_n  inn  0  rppd w=0.5u l=19u b=0

xota  vdd 0 en inp inn outp outn vcmo cmo cmo iota igm  pc_ota

* the open-loop operating point needs a start near balance
.nodeset v(outp)=0.6 v(outn)=0.6

* gain at 1 Hz, far below the output pole; the measure takes the real part,
* so an output of the wrong sign gives no figure
bdiff  diff  0  v = v(outp) - v(outn)
.ac dec 10 0.1 10
.meas ac a0 find v(diff) at=1
.meas ac a0_db param='20*log10(a0)'
.end
