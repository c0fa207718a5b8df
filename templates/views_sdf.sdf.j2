(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "{{ design }}")
  (VENDOR "EVADE")
  (PROGRAM "evade views")
  (DIVIDER .)
  (VOLTAGE {{ voltage }}:{{ voltage }}:{{ voltage }})
  (TEMPERATURE {{ temperature }}:{{ temperature }}:{{ temperature }})
  (TIMESCALE {{ timescale }})
  (CELL
    (CELLTYPE "{{ cell }}")
    (INSTANCE {{ instance }})
    (DELAY
      (ABSOLUTE
{% for p in paths %}
        (IOPATH {{ p.src }} {{ p.dst }} ({{ p.rise }}:{{ p.rise }}:{{ p.rise }}) ({{ p.fall }}:{{ p.fall }}:{{ p.fall }}))
{% endfor %}
      )
    )
  )
)
