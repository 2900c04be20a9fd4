[[corner]]
name = "hot_lv"
process = "ff"
vdd = 1.08
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"
