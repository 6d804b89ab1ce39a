* written by gleansize netlist {{ cell }} from build/sizing/{{ cell }}.json
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for device in devices %}
X{{ device.name }} {{ device.nets.d }} {{ device.nets.g }} {{ device.nets.s }} {{ device.nets.b }} sky130_fd_pr__{{ device.type }} w={{ device.w }} l={{ device.l }}
{%- endfor %}
{%- for resistor in resistors %}
X{{ resistor.name }} {{ resistor.nets.p }} {{ resistor.nets.n }} {{ resistor.nets.b }} sky130_fd_pr__res_xhigh_po_0p35 l={{ resistor.l }}
{%- endfor %}
.ends {{ cell }}
