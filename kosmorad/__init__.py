"""kosmorad: sizing and layout of a radiation-tolerant 6T SRAM cell on SKY130 thick-oxide devices."""
