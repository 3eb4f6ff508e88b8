* trim register sequence on $vdd_corner: reset until $release, then $q, $rng and $code shifted in, q first
* and the code msb first, loaded at $load_time
* one rising clock edge every $clock_period; data and load change half a period ahead of their edge
let high = $vdd_corner
let half = $clock_period / 2
let word = 128 * $q + 64 * $rng + $code
let first_edge = $load_time - 8 * $clock_period
let last_level = 0
set clock_points = "0 0"
set data_points = "0 0"
foreach step 0 1 2 3 4 5 6 7 8
  let edge = first_edge + $step * $clock_period
  let edge_top = edge + 10n
  let fall = edge + half
  let fall_bottom = fall + 10n
  set clock_points = "$clock_points $&edge 0 $&edge_top $&high $&fall $&high $&fall_bottom 0"
  if $step < 8
    let bit_index = 7 - $step
    let bit_level = $vdd_corner * (floor(word / 2^bit_index) - 2 * floor(word / 2^(bit_index + 1)))
    let change = edge - half
    let change_end = change + 10n
    set data_points = "$data_points $&change $&last_level $&change_end $&bit_level"
    let last_level = bit_level
  end
end
alter @vclk[pwl] = [ $clock_points 1 0 ]
alter @vdata[pwl] = [ $data_points 1 $&last_level ]

let load_start = $load_time - half
let load_top = load_start + 10n
let load_end = $load_time + half
let load_bottom = load_end + 10n
alter @vload[pwl] = [ 0 0 $&load_start 0 $&load_top $&high $&load_end $&high $&load_bottom 0 1 0 ]

let release_top = $release + 10n
alter @vreset[pwl] = [ 0 0 $release 0 $&release_top $&high 1 $&high ]
