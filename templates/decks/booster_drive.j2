* sources on the nodes of one booster half, each at its level, {{ driven }} driven
{% for node, volts in levels.items() %}
vdrive_{{ node }}  {{ node }}  avss  dc {{ volts|g(6) }} ac {{ 1 if node == driven else 0 }}
{% endfor %}
.ends dlsar_switch
