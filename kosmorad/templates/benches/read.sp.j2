{% extends "benches/butterfly.sp.j2" %}
{% block bench %}read{% endblock %}
{% block title %} butterfly with the word line asserted and both bit lines at vdd{% endblock %}
{% block word_line %}{{ wl_asserted }}{% endblock %}
