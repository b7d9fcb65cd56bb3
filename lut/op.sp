* op : operating point of every instance in run.spice
*
* run.spice, written by python -m arorampbias.tables, holds the corner, the
* temperature, the seed of the mismatch draws and the instances, which share
* one gate and one drain source.

.include run.spice

.control
set noaskquit
foreach x $devices
  save @m.{$x}.{$model}[id] @m.{$x}.{$model}[gm] @m.{$x}.{$model}[vth]
end
op
write op.raw
quit
.endc

.end
