* {{ generator }}
{% set cells = [("logic_inv", ["A"]), ("logic_inv2", ["A"]), ("logic_nand2", ["A", "B"]), ("logic_nor2", ["A", "B"]),
                ("logic_nor2_driver", ["A", "B"]), ("logic_aoi21", ["A1", "A2", "B"])] -%}
{% set placed = cells + cells -%}
.subckt logic_row AVDD AVSS{% for cell, inputs in placed %}{% set index = loop.index0 %}{% for pin in inputs + ["Y"] %} U{{ index }}_{{ pin }}{% endfor %}{% endfor %}
{% for cell, inputs in placed -%}
{% set index = loop.index0 -%}
XU{{ index }} AVDD AVSS{% for pin in inputs + ["Y"] %} U{{ index }}_{{ pin }}{% endfor %} {{ cell }}
{% endfor -%}
.ends logic_row
