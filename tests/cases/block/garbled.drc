violation type: Short
	srcs: net:V net:VSS
	box (8.54, 4.89) on Metal2
