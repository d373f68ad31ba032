"""noa-lift model of the regulated pump"""
