[[spec]]
name = "amp_rise"
figure = "pulse.amp_rise_mvpp"
min = 150
about = "monocycle amplitude on a rising edge (pp)"
