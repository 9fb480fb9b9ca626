* npn_sweep: one npn13G2 unit (Nx=1) against V_BE, bare and with an rsil emitter resistor unit

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

VBE base 0 0.8
VCB collector_bare 0 0.5
VCD collector_degenerated 0 0.5
XQBARE collector_bare base 0 0 npn13G2 Nx=1
XQDEGEN collector_degenerated base emitter 0 npn13G2 Nx=1
XRU emitter 0 0 rsil w=1u l=8u

* the third derivative of I_C needs a converged internal emitter and base node
.option reltol=1e-8 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(base) i(VCB) i(VCD)
foreach quantity ib gm cbe cbc cbep
  save @q.xqbare.qnpn13g2[$quantity] @q.xqdegen.qnpn13g2[$quantity]
end

dc VBE 0.6 0.95 0.001
let vbe = v(base)
setscale vbe
let ic = -i(VCB)
let ic_degenerated = -i(VCD)
foreach quantity ib gm cbe cbc cbep
  let $quantity = @q.xqbare.qnpn13g2[$quantity]
  let {$quantity}_degenerated = @q.xqdegen.qnpn13g2[$quantity]
end
wrdata npn_unit.txt ic ib gm cbe cbc cbep ic_degenerated ib_degenerated gm_degenerated
.endc

.end
