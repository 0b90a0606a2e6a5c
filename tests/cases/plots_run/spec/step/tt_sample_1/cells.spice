* The cells of bench step
* line_mirror, extracted by the project
* line_mirror
.subckt line_mirror a b
.ends line_mirror
* current_comparator, extracted by the project
* current_comparator
.subckt current_comparator a b
.ends current_comparator
* current_mux, extracted by the project
* current_mux
.subckt current_mux a b
.ends current_mux
* ptat_core
.subckt ptat_core a b
.ends ptat_core
