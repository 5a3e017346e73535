violation type: Metal Spacing
	srcs: net:binary_last\[5\] net:binary_now\[5\]
bbox = (104.5750, 103.4200) - (104.7400, 103.6050) on Layer Metal2
violation type: Short
	srcs: net:_2119_ net:VSS
