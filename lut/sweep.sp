* sweep : DC and noise sweeps of one device type at one corner and temperature
*
* run.spice, written by python -m arorampbias.tables, holds the corner, the
* temperature, one instance per length and the grids as control variables.
* Every instance shares the gate and drain sources; each drain has its own
* sense source so that its current noise can be read alone.

.include run.spice

.control
set noaskquit

* Noise on the coarse grid
* Each noise run leaves two plots; the spectrum is the earlier one. Its
* values are copied into one accumulating plot and the run's plots dropped.
setplot new
set acc = $curplot
let n      = $ndev * $nvgs_noise * $nvds_noise
let device = vector(n)
let vgs    = vector(n)
let vds    = vector(n)
let sfl    = vector(n)
let sth    = vector(n)
let k = 0
let i = 0
foreach x $devices
  foreach g $vgs_noise
    alter vg dc = $g
    foreach d $vds_noise
      alter vd dc = $d
      noise v(sn{$x}) vg lin 2 $f_flicker $f_thermal
      setplot previous
      set np = $curplot
      setplot $acc
      let device[k] = i
      let vgs[k]    = $g
      let vds[k]    = $d
      let sfl[k]    = {$np}.onoise_spectrum[0]^2
      let sth[k]    = {$np}.onoise_spectrum[1]^2
      let k = k + 1
      destroy $np
    end
  end
  let i = i + 1
end
setplot $acc
write noise.raw device vgs vds sfl sth

* DC sweep of drain and gate
* Saves come after the noise loop, because a save list left in place makes
* the noise analysis abort.
save v(d) v(g)
foreach x $devices
  save @m.{$x}.{$model}[id] @m.{$x}.{$model}[gm] @m.{$x}.{$model}[gds] @m.{$x}.{$model}[gmbs]
  save @m.{$x}.{$model}[vth] @m.{$x}.{$model}[vdsat] @m.{$x}.{$model}[vgs] @m.{$x}.{$model}[vds]
  save @m.{$x}.{$model}[cgg] @m.{$x}.{$model}[cgd] @m.{$x}.{$model}[cdd] @m.{$x}.{$model}[capbd]
  save @m.{$x}.{$model}[cgso] @m.{$x}.{$model}[cgdo] @m.{$x}.{$model}[cgbo]
end
dc vd $vds_start $vds_stop $vds_step vg $vgs_start $vgs_stop $vgs_step
write dc.raw
quit
.endc

.end
