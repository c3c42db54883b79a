option temp={{ operating.temperature }}

echo LAMPS STAGE op
op
let op_vref = v(vref)
let op_im = i(vibias)
let op_idd = -i(vdd)
print op_vref op_im op_idd
{% for device in region %}let op_gmid_{{ device.name }} = @{{ device.path }}[gm] / @{{ device.path }}[id]
print op_gmid_{{ device.name }}
{% endfor %}
* A stage whose core current leaves the failure window fails the candidate, so the later stages are skipped.
* The flag is a variable, since a vector of the op plot is out of sight once a sweep has run.
set lamps_go = 1
if op_im < {{ window.low }}
  set lamps_go = 0
end
if op_im > {{ window.high }}
  set lamps_go = 0
end

echo LAMPS STAGE tc
if $lamps_go
  dc temp {{ temperature.start }} {{ temperature.stop }} {{ temperature.step }}
  let point = 0
  while point < length(v(vref))
    let tc_vref = v(vref)[point]
    let tc_im = i(vibias)[point]
    print tc_vref tc_im
    if tc_im < {{ window.low }}
      set lamps_go = 0
    end
    if tc_im > {{ window.high }}
      set lamps_go = 0
    end
    let point = point + 1
  end
end
{% for line_temperature in line_temperatures %}
echo LAMPS STAGE line
if $lamps_go
  option temp={{ line_temperature }}
  dc vdd {{ supply.start }} {{ supply.stop }} {{ supply.step }}
  let point = 0
  while point < length(v(vref))
    let line{{ loop.index0 }}_vref = v(vref)[point]
    let line{{ loop.index0 }}_im = i(vibias)[point]
    print line{{ loop.index0 }}_vref line{{ loop.index0 }}_im
    if line{{ loop.index0 }}_im < {{ window.low }}
      set lamps_go = 0
    end
    if line{{ loop.index0 }}_im > {{ window.high }}
      set lamps_go = 0
    end
    let point = point + 1
  end
end
{% endfor %}
option temp={{ operating.temperature }}
