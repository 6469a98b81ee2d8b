* felpre leakage bench: largest external leakage that each input tolerates
* ==========================================================================
*  leakage.sp      input DC error against external leakage
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc
.option num_threads=1

* external leakage, the same into each input
ileakp  0  inp  dc 0
ileakn  0  inn  dc 0

.control
* Both directions, 0.05 to 50 pA in steps of about 1.58 times.
echo "leak_a err_mv" > leakage.txt
foreach sign -1 1
  let k = 0
  while k < 16
    let current = $sign*0.05e-12*10^(k/5)
    alter ileakp dc = $&current
    alter ileakn dc = $&current
    op
    let err = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
    echo "$&current $&err" >> leakage.txt
    let k = k + 1
  end
end

* the guard at zero leakage
alter ileakp dc = 0
alter ileakn dc = 0
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv
.endc
