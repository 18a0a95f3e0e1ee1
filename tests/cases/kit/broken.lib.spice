* Model library with broken sections, for the tests of the section reader
.lib element
.param corner_factor=1
R1 a 0 1k
.endl element

.lib missing
.include nothere.spice
.endl missing

.lib crossed
.param corner_factor=1
.endl other

.lib empty
* nothing but a comment
.endl empty

.lib open
.param corner_factor=1
