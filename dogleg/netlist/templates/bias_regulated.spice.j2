* {{ generator }}
* the reference bank stands in the source array (dac8_reference_row); REFDRAIN is its drain
.subckt bias_regulated AVDD AVSS IREF REFDRAIN VBP VCP
{% macro fingers(name, drain, gate, source, body, part, count) -%}
{% for index in range(count) -%}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ part.device }} W={{ part.finger_um }} L={{ part.l_um }} mult=1
{% endfor -%}
{% endmacro -%}
{{ fingers("REFC", "IREF", "AMPOUT", "REFDRAIN", "AVDD", cascode, bias.reference_units) -}}
{{ fingers("LINK", "VBP", "AVDD", "IREF", "AVSS", bias.link, bias.link.fingers) -}}
{{ fingers("DBP", "AVDD", "VBP", "AVDD", "AVDD", bias.decap_vbp, bias.decap_vbp.fingers) -}}
{{ fingers("DROP", "REPDRAIN", "REPDRAIN", "AVDD", "AVDD", bias.drop, bias.replica_units * bias.drop.fingers) -}}
{{ fingers("REPC", "REPCOMMON", "VCP", "REPDRAIN", "AVDD", cascode, bias.replica_units) -}}
{{ fingers("REPS", "VCP", "AVSS", "REPCOMMON", "AVDD", switch, bias.replica_units) -}}
{{ fingers("REPN", "VCP", "NBIAS", "AVSS", "AVSS", bias.sink, bias.replica_units) -}}
{{ fingers("DCP", "AVDD", "VCP", "AVDD", "AVDD", bias.decap_vcp, bias.decap_vcp.fingers) -}}
{{ fingers("GEN", "NBIAS", "IREF", "AVDD", "AVDD", unit, bias.generator_units) -}}
{{ fingers("GENN", "NBIAS", "NBIAS", "AVSS", "AVSS", bias.sink, bias.generator_units) -}}
{{ fingers("INR", "MIRROR", "REFDRAIN", "TAIL", "AVSS", bias.input, bias.input.fingers) -}}
{{ fingers("INP", "STAGE1", "REPDRAIN", "TAIL", "AVSS", bias.input, bias.input.fingers) -}}
{{ fingers("LOADR", "MIRROR", "MIRROR", "AVDD", "AVDD", bias.load, bias.load.fingers) -}}
{{ fingers("LOADP", "STAGE1", "STAGE1", "AVDD", "AVDD", bias.load, bias.load.fingers) -}}
{{ fingers("TAIL", "TAIL", "NBIAS", "AVSS", "AVSS", bias.sink, bias.tail_units) -}}
{{ fingers("OUT", "AMPOUT", "STAGE1", "AVDD", "AVDD", bias.output, bias.output.fingers) -}}
{{ fingers("OUTN", "AMPOUT", "NBIAS", "AVSS", "AVSS", bias.sink, bias.output_units) -}}
{{ fingers("COMP", "AVDD", "AMPOUT", "AVDD", "AVDD", bias.compensation, bias.compensation.fingers) -}}
.ends bias_regulated
