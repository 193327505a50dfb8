"""Studies of the design point"""
