disturb: urf_latch_1 read through urf_tgmux2_1 onto a node at the opposite level, largest node held
* D writes the opposite of QN's level (qnhigh) until WL falls at 0.5 ns. The leaf selects A0, which
* sits at that same opposite level, so Y and cnode rest there until S rises in 60 ps at 1.5 ns and
* joins QN to Y. Both cells are extracted as signoff supplies them.
*
* A trial holds when QN ends within 10% of its own rail and flips when it ends within 10% of the
* other one. Each trial runs 3 ns past the select edge plus 50 ns per pF of cnode, so that a held QN
* has recharged the node. The search prints no figure for a state whose latch flips at the floor or
* whose trial ends in between. A state that holds at the ceiling prints the ceiling, which then
* reads as the ceiling or more. benches/disturb.py prints the lesser state as max_load_ff.

.param qnhigh=1
.param cnode=10f

VSUP sup 0 {vdd}
VD d 0 {(1-qnhigh)*vdd}
VOPP opp 0 {(1-qnhigh)*vdd}
VWL wl 0 PWL(0 {vdd} 500p {vdd} 560p 0)
VWLB wlb 0 PWL(0 0 500p 0 560p {vdd})
VSEL sel 0 PWL(0 0 1.5n 0 1.56n {vdd})

XLATCH d wl wlb qn sup 0 urf_latch_1
XLEAF opp qn sel y sup 0 urf_tgmux2_1
CNODE y 0 {cnode}

* Close to the cliff the stored node sits near its trip point, where two mismatch samples stopped
* with a timestep too small at the default reltol (one with Gear integration, one without).
.option reltol=1e-4

.control
set num_threads=1

* Search limits in farads, and bisection steps on a log scale (0.8% apart at the end)
set floor = 1e-15
set ceiling = 3e-12
set steps = 10
let last = $steps + 2
set last = "$&last"

* Trial 0 is the floor, trial 1 the ceiling, then bisection. Outcome of a trial: 1 holds, 0 flips,
* 2 undecided. End of a search: 0 still searching, 1 found, 2 holds at the ceiling, 3 flips at the
* floor, 4 undecided.
foreach high 1 0
  alterparam qnhigh = $high
  set lo = $floor
  set hi = $ceiling
  set search = 0
  set trial = 0

  while $trial < $last
    if $trial = 0
      let load = $floor
    else
      if $trial = 1
        let load = $ceiling
      else
        let load = sqrt($lo * $hi)
      end
    end
    set load = "$&load"
    let tstop = 4.5e-9 + $load * 5e4
    set tstop = "$&tstop"
    let tjudge = $tstop - 1e-10
    set tjudge = "$&tjudge"

    alterparam cnode = $load
    reset
    tran 10p $tstop 0 100p
    meas tran qn_end find v(qn) at=$tjudge
    let rail = v(sup)[0]
    let error = abs(qn_end - $high * rail) / rail
    set outcome = 2
    if error < 0.1
      set outcome = 1
    end
    if error > 0.9
      set outcome = 0
    end
    echo disturb: qnhigh $high trial $trial cnode $load qn_end $&qn_end outcome $outcome
    destroy all

    if $outcome = 2
      set search = 4
      break
    end
    if $trial = 0
      if $outcome = 0
        set search = 3
        break
      end
    end
    if $trial = 1
      if $outcome = 1
        set lo = $ceiling
        set search = 2
        break
      end
    end
    if $trial > 1
      if $outcome = 1
        set lo = $load
      else
        set hi = $load
      end
    end
    let next = $trial + 1
    set trial = "$&next"
  end

  if $search = 0
    set search = 1
  end
  if $high = 1
    set figure = qn_high_max_load_ff
  else
    set figure = qn_low_max_load_ff
  end
  if $search < 3
    let value = $lo * 1e15
    echo $figure = $&value
  end
  if $search = 2
    echo disturb: $figure holds at the ceiling, so the figure is the ceiling or more
  end
  if $search = 3
    echo disturb: $figure has no value: the latch flips at the floor
  end
  if $search = 4
    echo disturb: $figure has no value: the search is undecided
  end
end
.endc
.end
