* ----------------------------------------------------------------------------
* lna_load2.spice    Stage 2 tank with its coils, as the model's blocks name it
* ----------------------------------------------------------------------------
* The drawn output loading (lna_loading) with the load coils LD2 outside
* the macro.

.subckt lna_load2 outp outn vdd vss
xloading outp outn vdd vss   lna_loading
xcoils   outp outn vdd       lna_tank2_coils
.ends lna_load2
