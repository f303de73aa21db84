# No fixed case.
case = []
