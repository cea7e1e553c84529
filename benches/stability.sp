gmc_bpf regulator stability
.include regulator_probe.spice
.include fixture.spice

* 10 Gohm from every node to ground lets the operating point converge with vccd at 0, where the
* select lines float; at tt it moves no margin by more than 0.1 degree
.option rshunt=1e10

Vsupply vdd 0 {vdd}
Vlogic vccd 0 {vccd}
Vtune vtune_source 0 {vtune_v}
Vin drive 0 dc 0 ac 0
xcode sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 code_select code={code}

.control
* A transient operating point, where the plain one fails, runs 2 us and no longer: the post counts
* any condition whose rail_tune has not settled to vtune as having no margin, so a short run can
* only fail a condition, never pass one.
optran 1 1 1 100n 2u 0

* keep the corner's logic supply
op
let vccd_corner = v(vccd)
set vccd_level = $&vccd_corner

* code -1 stands for vccd at 0, with no switch on
* vtune runs past both ends of the pin, so op-amp B's inputs reach 0.39 V and op-amp A's 1.21 V
foreach vt 1.17 1.815
  foreach code 0 15 -1
    if $code < 0
      alterparam vccd=0
      alterparam code=8
    else
      alterparam vccd=$vccd_level
      alterparam code=$code
    end
    alterparam vtune_v=$vt

    * operating point and follower gate
    alterparam rail_tune_ac=0 rail_aux_ac=0
    reset
    op
    echo condition {$vt} {$code}
    print v(rail_tune) v(rail_aux) v(xdut.xreg_tune.drive) v(xdut.xreg_aux.drive)
    wrdata stability_{$vt}_{$code}_op.txt v(rail_tune) v(rail_aux) v(xdut.xreg_tune.drive) v(xdut.xreg_aux.drive)

    * skip the loop runs where rail_tune has not settled, which the post counts as no margin
    let rail_error = abs(v(rail_tune) - $vt)
    if rail_error > 5e-3
      echo rail_tune has not settled at {$vt} {$code}
      continue
    end

    * voltage and current injection in each loop
    foreach loop tune aux
      reset
      alter @v.xdut.xreg_{$loop}.vprobe[acmag] = 1
      ac dec 20 1e3 1e9
      wrdata stability_{$vt}_{$code}_{$loop}_v.txt v(xdut.xreg_{$loop}.amp_out) v(xdut.xreg_{$loop}.drive)
      alter @v.xdut.xreg_{$loop}.vprobe[acmag] = 0
      alter @i.xdut.xreg_{$loop}.iprobe[acmag] = 1
      ac dec 20 1e3 1e9
      wrdata stability_{$vt}_{$code}_{$loop}_i.txt i(v.xdut.xreg_{$loop}.vprobe)
      alter @i.xdut.xreg_{$loop}.iprobe[acmag] = 0
      alterparam rail_{$loop}_ac=1
      reset
      ac dec 20 1e3 1e9
      wrdata stability_{$vt}_{$code}_{$loop}_z.txt v(rail_{$loop})
      alterparam rail_{$loop}_ac=0
    end
  end
end
.endc
.end
