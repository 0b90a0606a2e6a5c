* The cells of bench step
* line_mirror
.subckt line_mirror a b
.ends line_mirror
* current_comparator
.subckt current_comparator a b
.ends current_comparator
* current_mux
.subckt current_mux a b
.ends current_mux
* ptat_core
.subckt ptat_core a b
.ends ptat_core
