* {{ generator }}
* a row of the reference bank, drawn above the source array's grid inside its dummy ring
.subckt dac8_reference_row AVDD IREF REFDRAIN
XU REFDRAIN IREF AVDD AVDD {{ unit.device }} W={{ unit.finger_um }} L={{ unit.l_um }} mult={{ reference_row_units }} m={{ reference_row_units }}
.ends dac8_reference_row
