* balance of n2 against vref
* The deck sets balance_source, a source with an ac magnitude of 1 that moves fb, its bracket
* balance_low and balance_high, and balance_steps. n2 must rise through vref across the bracket,
* as the loop needs, or the include fails. offset_mV is fb - vref at the balance, and gain_dB
* the gain from fb - vref to n2 there at 0.1 mHz, below the integrator's pole. The balance's
* operating point stays the current plot.
* The bracket is carried in variables of six digits, so the source's value must stay near zero.
.control
set balance_rises = 0
alter $balance_source dc = $balance_low
op
if v(n2) < v(vref)
  alter $balance_source dc = $balance_high
  op
  if v(n2) > v(vref)
    set balance_rises = 1
  end
end

if $balance_rises = 1
  repeat $balance_steps
    let balance_middle = ($balance_low + $balance_high) / 2
    set balance_middle = "$&balance_middle"
    alter $balance_source dc = $balance_middle
    op
    if v(n2) > v(vref)
      set balance_high = "$balance_middle"
    else
      set balance_low = "$balance_middle"
    end
  end

  let balance_middle = ($balance_low + $balance_high) / 2
  alter $balance_source dc = balance_middle
  op
  let offset_mV = 1000 * (v(fb) - v(vref))
  set balance_plot = "$curplot"
  ac lin 1 0.1m 0.1m
  let gain_dB = db(v(n2) / (v(fb) - v(vref)))
  print gain_dB
  setplot $balance_plot
  print offset_mV
else
  echo "Error: n2 does not rise through vref across the balance bracket"
end
.endc
