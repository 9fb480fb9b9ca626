* nmos_corners: sg13_lv_nmos drain current per um over temperature, one process corner a run

* make substitutes the other corners for mos_tt, here and in the table name
.lib cornerMOSlv.lib mos_tt

VGS gate 0 0.7
VD drain 0 0.5
XM1 drain gate 0 0 sg13_lv_nmos w=25u l=0.13u ng=10

.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let width = 25

foreach celsius -40 27 85
  option temp = $celsius
  dc VGS 0.3 1.0 0.002
  let vgs = v(gate)
  setscale vgs
  let id = -i(VD) / width
end

let id_minus40 = dc1.id
let id_27 = dc2.id
let id_85 = dc3.id
wrdata nmos_corner_tt.txt id_minus40 id_27 id_85
.endc

.end
