# A run-mode block without its end
metal1_drw = polygons(8, 0)
CHIP = case $run_mode
when 'deep'
  extent('*')
else
  extent.sized(0.0)
