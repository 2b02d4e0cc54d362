* The deck provides sources vvdd, vsel, vdp and vdn, the node q, and the vectors
* sa_tstep and sa_tstop for one decision. q = 1 must mean v(bl) > v(blb).
let sa_vdd = @vvdd[dc]
let sa_sel = 0
let sa_steps = 12
let sa_span = 0.1

foreach sa_name large_offset_mv small_offset_mv
  alter vsel dc = sa_sel * sa_vdd
  let sa_lo = -sa_span
  let sa_hi = sa_span
  let sa_ok = 1
  let sa_k = 0

* SIGN CHECK, THEN BISECTION
  while sa_k < sa_steps + 2
    if sa_ok = 0
      break
    end
    if sa_k = 0
      let sa_dv = sa_span
    end
    if sa_k = 1
      let sa_dv = -sa_span
    end
    if sa_k > 1
      let sa_dv = (sa_lo + sa_hi) / 2
    end
    alter vdp dc = sa_dv / 2
    alter vdn dc = -sa_dv / 2

* ONE DECISION
* sa_q stays at -1 when q cannot be read, which is refused below.
    let sa_q = -1
    tran $&sa_tstep $&sa_tstop
    let sa_q = v(q)[length(v(q)) - 1] / sa_vdd
    destroy all

    let sa_d = -1
    if sa_q > 0.8
      let sa_d = 1
    end
    if sa_q < 0.2
      if sa_q > -0.05
        let sa_d = 0
      end
    end
    if sa_d < 0
      let sa_ok = 0
    end
    if sa_k = 0
      if sa_d = 0
        let sa_ok = 0
      end
    end
    if sa_k = 1
      if sa_d = 1
        let sa_ok = 0
      end
    end
    if sa_k > 1
      if sa_d = 1
        let sa_hi = sa_dv
      else
        let sa_lo = sa_dv
      end
    end
    let sa_k = sa_k + 1
  end

* RESULT
* A threshold within one final step of either bracket end is treated as no result.
  if sa_ok = 1
    let sa_res = sa_hi - sa_lo
    let sa_off = (sa_lo + sa_hi) / 2
    if sa_off > sa_span - sa_res
      let sa_ok = 0
    end
    if sa_off < sa_res - sa_span
      let sa_ok = 0
    end
  end
  if sa_ok = 1
    let sa_mv = sa_off * 1000
    echo "$sa_name = $&sa_mv"
  else
    echo "no result for $sa_name"
  end
  let sa_sel = sa_sel + 1
end
