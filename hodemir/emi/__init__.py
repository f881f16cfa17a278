# EMI threshold measurement
