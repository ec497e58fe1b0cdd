drc off
gds read build/layout/aurtide_afe.gds
load aurtide_afe
select top cell
port makeall
file mkdir build/lef
lef write build/lef/aurtide_afe.lef -hide
quit -noprompt
