* nmos_sweep: sg13_lv_nmos drain current, conductances and capacitances per um of width

.lib cornerMOSlv.lib mos_tt

* ten fingers of 2.5 um at the input device's length and at 0.2 um
VGS gate 0 0.7
VD130 drain130 0 0.5
VD200 drain200 0 0.5
XM130 drain130 gate 0 0 sg13_lv_nmos w=25u l=0.13u ng=10
XM200 drain200 gate 0 0 sg13_lv_nmos w=25u l=0.2u ng=10

.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let width = 25

save v(gate) i(VD130) i(VD200)
foreach length 130 200
  foreach quantity gm gmb gds cgg cgsol cgdol cgs cgd cgb cdd cjd sid
    save @n.xm{$length}.nsg13_lv_nmos[$quantity]
  end
end

foreach vds 400 500 600
  let drain_volts = $vds / 1000
  alter VD130 dc = $&drain_volts
  alter VD200 dc = $&drain_volts
  dc VGS 0.3 1.0 0.002

  foreach length 130 200
    let vgs = v(gate)
    setscale vgs
    let id = -i(VD{$length}) / width
    foreach quantity gm gmb gds cgg cgsol cgdol cgs cgd cgb cdd cjd sid
      let $quantity = @n.xm{$length}.nsg13_lv_nmos[$quantity] / width
    end
    wrdata nmos_l{$length}_vds{$vds}.txt id gm gmb gds cgg cgsol cgdol cgs cgd cgb cdd cjd sid
  end
end
.endc

.end
