# Sizing report
