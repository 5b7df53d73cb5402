violation type: Short
	srcs: obstruction:  obstruction:  net:V
	bbox = (12.8600, 6.0000) - (12.9300, 6.0250) on Layer Metal2
violation type: Short
	srcs: obstruction:  obstruction:  net:V
	bbox = (12.7300, 6.0000) - (12.9300, 6.0250) on Layer Metal2
violation type: Short
	srcs: net:V net:VSS
	bbox = (8.5400, 4.8950) - (8.7400, 5.1850) on Layer Metal2
