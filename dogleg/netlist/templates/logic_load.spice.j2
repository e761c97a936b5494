* {{ generator }}
.subckt logic_load AVDD AVSS A
{% for load in range(logic.lsb_line_loads) -%}
XN{{ load }} AVSS A AVSS AVSS {{ logic.nmos }} W={{ logic.load.n }} L={{ logic.l_um }} mult=1
XP{{ load }} AVDD A AVDD AVDD {{ logic.pmos }} W={{ logic.load.p }} L={{ logic.l_um }} mult=1
{% endfor -%}
.ends logic_load
