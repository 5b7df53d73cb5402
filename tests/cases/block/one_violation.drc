violation type: Short
	srcs: obstruction:  obstruction:  net:V
	bbox = (12.8600, 6.0000) - (12.9300, 6.0250) on Layer Metal2
