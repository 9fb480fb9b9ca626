* npn_pair: third-order cancellation pair, QA across M1, QB its 1:2 replica
.subckt npn_pair g tap casc ibias vss

* QA, two unit emitters each with its own R_u, N = 2 from M1's epsilon (size.py)
XQA1 casc base_a emit_a1 vss npn13G2 Nx=1
XQA2 casc base_a emit_a2 vss npn13G2 Nx=1
* R_u 63.9 ohm, gm R_E 0.137 at code 15 (size.py)
* The emitters return to a tap 40 % down Ls, not to M1's source. QA's drive then gains the
* tap's share of the source swing, and its third-order current can meet the part of the lower
* IM3 sideband that it could not reach from s (IM3 sidebands, the fix).
XREA1 emit_a1 tap vss rsil w=1u l=8u
XREA2 emit_a2 tap vss rsil w=1u l=8u

* QB, one unit and one R_u, returned to the tap like QA
XQB ibias base_b emit_b vss npn13G2 Nx=1
XREB emit_b tap vss rsil w=1u l=8u

* base feed: RBB to QA, 2 RBB in QB's collector-base link so both bases drop the same
* RBB about 23 kohm, 0.014 of noise factor (size.py)
XRBB ibias base_a vss rhigh w=0.5u l=7u
XRNB ibias base_b vss rhigh w=0.5u l=14u

* RF coupling from M1's gate, and the bias filter
XCC g base_a cap_cmim w=26u l=26u
XCF ibias vss cap_cmim w=26u l=26u
.ends npn_pair
