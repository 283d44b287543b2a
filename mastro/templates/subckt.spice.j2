* ============================================================================
* {{ name }}.spice{{ " " * (30 - name|length) }}written by mastro.netlist
* ============================================================================

.subckt {{ name }} {{ ports|join(" ") }}
{% for device in devices %}
{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ device.model }} w={{ "%g"|format(device.w) }}u l={{ "%g"|format(device.l) }}u ng={{ device.ng }} m={{ device.m }}
{% endfor %}
{% for instance in instances %}
{{ instance.name }} {{ instance.nets|join(" ") }} {{ instance.cell }}
{% endfor %}
.ends {{ name }}
