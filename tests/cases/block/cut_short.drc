violation type: Short
	srcs: net:V net:VSS
