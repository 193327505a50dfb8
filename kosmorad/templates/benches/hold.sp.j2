{% extends "benches/butterfly.sp.j2" %}
{% block bench %}hold{% endblock %}
{% block title %} butterfly with the word line deasserted and both bit lines at vdd{% endblock %}
{% block word_line %}{{ wl_deasserted }}{% endblock %}
