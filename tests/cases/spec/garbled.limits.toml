# garbled limits table, the kit line lacks its equals sign

kind = "analog"
kit "sky130"
