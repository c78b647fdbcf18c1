* {{ about }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}
