* {{ device }} at {{ corner }} ({{ process }}, {{ temperature }} C), W = {{ fingers * finger }} um in {{ fingers }} fingers for each L
.lib {{ library }} {{ process }}
.temp {{ temperature }}
{% for length in lengths %}
{% set instance = loop.index %}
{% for f in range(fingers) %}
x{{ instance }}f{{ f }} d{{ instance }} g 0 b sky130_fd_pr__{{ device }} w={{ finger }} l={{ length }}
{% endfor %}
{% if length == junction_length %}
xarea d{{ instance }} g 0 b sky130_fd_pr__{{ device }} w={{ finger }} l={{ length }} ad={{ area }} as={{ area }} pd=0 ps=0
xperimeter d{{ instance }} g 0 b sky130_fd_pr__{{ device }} w={{ finger }} l={{ length }} ad=0 as=0 pd={{ perimeter }} ps={{ perimeter }}
{% endif %}
vd{{ instance }} d{{ instance }} 0 0
{% endfor %}
vg g 0 0
vb b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* device quantities are kept over a sweep only when saved before it
save{% for vector in vectors %} {{ vector }}{% endfor %}

{% for sweep in sweeps %}
alter vb dc = {{ sweep.vb }}
{% for length in lengths %}
alter vd{{ loop.index }} dc = {{ sweep.vd }}
{% endfor %}
dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }}
wrdata {{ sweep.file }}{% for vector in vectors %} {{ vector }}{% endfor %}

destroy all
{% endfor %}
.endc
.end
