[[spec]]
name = "cel2_flip_margin"
figure = "cel2_flip.margin_mv"
min = 15O
unit = "mV"
