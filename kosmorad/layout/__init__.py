"""Layout: the laygo2 technology module, the geometry function, the generators and the GDS writer"""
