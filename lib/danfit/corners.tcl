# Extraction over corners
namespace eval ::danfit::corners {}
