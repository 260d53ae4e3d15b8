* ============================================================================
* shares.ctl  --  each block's share of the output noise power
* ============================================================================
* Run in the integrated noise plot. Every noise source of the channel has one
* total there (a transistor, a resistor head or body, a plain resistor), and
* their squares add up to onoise_total squared. The names are read back from
* a listing by sed, because ngspice cannot list its vectors into a variable,
* and the listing is removed afterwards. A block is matched by its instance
* path, so a device added or renamed inside it is still counted. Sources that
* no group matches are missing from share_sum_pct.

.control
print all > noise_sources.txt

let front_power   = 0
let csa_power     = 0
let shaper_power  = 0
let ota1_power    = 0
let ota2_power    = 0
let bias_power    = 0
let leakage_power = 0
let bench_power   = 0

* one name a source, without its thermal, flicker and terminal parts
foreach source `sed -n -e '/^onoise_total[._]/!d' -e '/_thermal /d' -e '/_1overf /d' -e '/\.msky130[^ .]*\.[^ ]* = /d' -e 's/ = .*//p' noise_sources.txt`
  let power = ({$source}/onoise_total)^2*100
  strstr found "$source" ".xchannel.xfront."
  if $found >= 0
    let front_power = front_power + power
  end
  strstr found "$source" ".xchannel.xfront.xcsa."
  if $found >= 0
    let csa_power = csa_power + power
  end
  strstr found "$source" ".xchannel.xshaper."
  if $found >= 0
    let shaper_power = shaper_power + power
  end
  strstr found "$source" ".xchannel.xshaper.xota1."
  if $found >= 0
    let ota1_power = ota1_power + power
  end
  strstr found "$source" ".xchannel.xshaper.xota2."
  if $found >= 0
    let ota2_power = ota2_power + power
  end
  strstr found "$source" ".xchannel.xbias."
  if $found >= 0
    let bias_power = bias_power + power
  end
  strstr found "$source" "_rshot"
  if $found >= 0
    let leakage_power = leakage_power + power
  end

  * supply, trim levels, reference output and the pipeline switch
  foreach pattern _rsupply _rcode _rrefout .xswn. .xswp.
    strstr found "$source" "$pattern"
    if $found >= 0
      let bench_power = bench_power + power
    end
  end
end

shell rm -f noise_sources.txt

let share_csa_pct      = csa_power
let share_feedback_pct = front_power - csa_power
let share_ota1_pct     = ota1_power
let share_shaper_pct   = shaper_power - ota1_power - ota2_power
let share_ota2_pct     = ota2_power
let share_leakage_pct  = leakage_power
let share_bias_pct     = bias_power
let share_bench_pct    = bench_power
let share_sum_pct      = front_power + shaper_power + bias_power + leakage_power + bench_power
.endc
