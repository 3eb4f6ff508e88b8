* the held code at nine points of temperature and supply, swept to $sweep_top hz, for measure.post drift
* nine points, the trim point first
echo "points = 9" > drift.txt
set point = 0
foreach temperature 27 -20 70
  foreach supply 1.2 1.08 1.32
    option temp=$temperature
    alter vdd dc=$supply
    set level = $supply
    set apply = $code
    .include $ROOT/benches/setcode.ctl
    ac dec 40 100 $sweep_top
    write drift_{$point}.raw v(bp) v(vin)
    echo "temp_$point = $temperature" >> drift.txt
    echo "vdd_$point = $supply" >> drift.txt
    let next_point = $point + 1
    set point = "$&next_point"
  end
end
