# kagami-quad measurements
