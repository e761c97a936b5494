* {{ generator }}
.subckt bias_regulated AVDD AVSS IREF VBP VCP
{% for index in range(bias.reference_units) -%}
XREF{{ index }} REFDRAIN IREF AVDD AVDD {{ unit.device }} W={{ unit.w_um }} L={{ unit.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.reference_units) -%}
XREFC{{ index }} IREF AMPOUT REFDRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult=1
{% endfor -%}
XLINK VBP AVDD IREF AVSS {{ bias.nmos }} W={{ bias.link.w_um }} L={{ bias.link.l_um }} mult=1
{% for index in range(bias.decap_vbp.fingers) -%}
XDBP{{ index }} AVDD VBP AVDD AVDD {{ bias.pmos }} W={{ bias.decap_vbp.w_um }} L={{ bias.decap_vbp.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.replica_units) -%}
XDROP{{ index }} REPDRAIN REPDRAIN AVDD AVDD {{ bias.pmos }} W={{ bias.drop.w_um }} L={{ bias.drop.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.replica_units) -%}
XREPC{{ index }} REPCOMMON VCP REPDRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.replica_units) -%}
XREPS{{ index }} VCP AVSS REPCOMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.replica_units) -%}
XREPN{{ index }} VCP NBIAS AVSS AVSS {{ bias.nmos }} W={{ bias.sink.w_um }} L={{ bias.sink.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.decap_vcp.fingers) -%}
XDCP{{ index }} AVDD VCP AVDD AVDD {{ bias.pmos }} W={{ bias.decap_vcp.w_um }} L={{ bias.decap_vcp.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.generator_units) -%}
XGEN{{ index }} GENDRAIN IREF AVDD AVDD {{ unit.device }} W={{ unit.w_um }} L={{ unit.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.generator_units) -%}
XGENC{{ index }} NBIAS VCP GENDRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.generator_units) -%}
XGENN{{ index }} NBIAS NBIAS AVSS AVSS {{ bias.nmos }} W={{ bias.sink.w_um }} L={{ bias.sink.l_um }} mult=1
{% endfor -%}
XINR MIRROR REFDRAIN TAIL AVSS {{ bias.nmos }} W={{ bias.input.w_um }} L={{ bias.input.l_um }} mult=1
XINP STAGE1 REPDRAIN TAIL AVSS {{ bias.nmos }} W={{ bias.input.w_um }} L={{ bias.input.l_um }} mult=1
XLOADR MIRROR MIRROR AVDD AVDD {{ bias.pmos }} W={{ bias.load.w_um }} L={{ bias.load.l_um }} mult=1
XLOADP STAGE1 MIRROR AVDD AVDD {{ bias.pmos }} W={{ bias.load.w_um }} L={{ bias.load.l_um }} mult=1
{% for index in range(bias.tail_units) -%}
XTAIL{{ index }} TAIL NBIAS AVSS AVSS {{ bias.nmos }} W={{ bias.sink.w_um }} L={{ bias.sink.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.output_units) -%}
XOUT{{ index }} AMPOUT STAGE1 AVDD AVDD {{ bias.pmos }} W={{ bias.load.w_um }} L={{ bias.load.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.output_units) -%}
XOUTN{{ index }} AMPOUT NBIAS AVSS AVSS {{ bias.nmos }} W={{ bias.sink.w_um }} L={{ bias.sink.l_um }} mult=1
{% endfor -%}
{% for index in range(bias.compensation.fingers) -%}
XCOMP{{ index }} AMPOUT STAGE1 AMPOUT AVSS {{ bias.nmos }} W={{ bias.compensation.w_um }} L={{ bias.compensation.l_um }} mult=1
{% endfor -%}
XSTARTP START IREF AVDD AVDD {{ bias.pmos }} W={{ bias.startup_pull_up.w_um }} L={{ bias.startup_pull_up.l_um }} mult=1
XSTARTN START NBIAS AVSS AVSS {{ bias.nmos }} W={{ bias.sink.w_um }} L={{ bias.sink.l_um }} mult=1
XSTART VCP START IREF AVSS {{ bias.nmos }} W={{ bias.startup.w_um }} L={{ bias.startup.l_um }} mult=1
.ends bias_regulated
