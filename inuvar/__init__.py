"""Inuvar: sizing of a SAR ADC core and its clock on SKY130"""
