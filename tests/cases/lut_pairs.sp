* lut_pairs : one size's mismatch pairs, checked against the table's header
*
* pairs.spice, written by tests/test_tables.py, holds the corner, the
* temperature, the seed, the gate and drain sources and the instances x0 to
* x(2 pairs - 1), a pair being x(2k) and x(2k+1), with the name of their
* model instance ($model) and the count of pairs ($pairs).

.include pairs.spice

.control
set noaskquit
op

* Relative current and threshold difference of each pair
let n   = $pairs
let did = vector(n)
let dvt = vector(n)
let k   = 0
while k < n
  let a = 2 * k
  let b = a + 1
  set a = "$&a"
  set b = "$&b"
  let ia     = abs(@m.x{$a}.{$model}[id])
  let ib     = abs(@m.x{$b}.{$model}[id])
  let did[k] = (ia - ib) / ((ia + ib) / 2)
  let dvt[k] = abs(@m.x{$a}.{$model}[vth]) - abs(@m.x{$b}.{$model}[vth])
  let k      = k + 1
end

* Sample sigmas, with n - 1
let sigma_did_pct = sqrt(mean((did - mean(did))^2) * n / (n - 1)) * 100
let sigma_dvt_mv  = sqrt(mean((dvt - mean(dvt))^2) * n / (n - 1)) * 1e3
print sigma_did_pct sigma_dvt_mv
quit
.endc

.end
