* ----------------------------------------------------------------------------
* tcr_core_wires.sp  estimated plate wire loads of tcr_core
* ----------------------------------------------------------------------------
* make schematic adds these lines inside the tcr_core subcircuit to form
* the schematic view that benches simulate (build/schematic/tcr_core.sp).
* They stay out of circuits/tcr_core.sp, which the drawn core is matched
* against, because LVS refuses ideal elements.
*
* Edge and strap capacitance of the 9.55 um MIM units, about 11.6 fF a
* unit in the extracted core. make wires checks each value against the
* drawn core.

* plates
Cw_plate_ref   plate_ref   vss  116f
Cw_plate_test  plate_test  vss  121f
Cw_plate_step  plate_step  vss  16f
