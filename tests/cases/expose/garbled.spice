Note: No compatibility mode selected!
Circuit: * two inverters with the middle net inside
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 mid VSS 1.2e-16 subckt BUF A Y
