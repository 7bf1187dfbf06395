* trim_sweep.sp
* ----------------------------------------------------------------------------
* trim_sweep.sp    offset at every trim code, nominal devices
* ----------------------------------------------------------------------------

.include trim_fixture.spice

.control
save v(out) v(inp)
let supply  = @vdd[dc]
let offsets = vector(128)*0 + 1e9
let failed  = 0
let code    = 0

* ----------------------------------------------------------------------------
* Every code, one operating point each
* ----------------------------------------------------------------------------

while code < 128
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vtrim$bit dc = $&level
    let weight = 2*weight
  end

  * A failed operating point leaves an empty plot, so the offset keeps its
  * reset value and the code counts as failed
  set previous = $curplot
  op
  strcmp same $curplot $previous
  set fresh = $curplot
  let offset_now = 1e9
  let offset_now = (v(out) - v(inp))*1e3
  set offset_now = $&offset_now
  setplot const
  if $same ne 0
    destroy $fresh
  end

  * Beyond 50 mV the reference sat at zero current or the loop is open
  if abs($offset_now) < 50
    let offsets[code] = $offset_now
    echo "code $&code offset $offset_now mV"
  else
    echo "code $&code failed"
    let failed = failed + 1
  end
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Range and steps
* ----------------------------------------------------------------------------

if failed > 0
  echo "trim sweep: $&failed of 128 codes failed, no figures"
else
  let steps = offsets[1,127] - offsets[0,126]
  let trim_below_mv    = offsets[64] - offsets[0]
  let trim_above_mv    = offsets[127] - offsets[64]
  let trim_step_max_mv = vecmax(steps)
  let trim_step_min_mv = vecmin(steps)
  let trim_mid_mv      = offsets[64]
  echo "trim_below_mv = $&trim_below_mv"
  echo "trim_above_mv = $&trim_above_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_mid_mv = $&trim_mid_mv"
end
.endc

.end
