broken deck
.include models.lib
X1 a b nosuchmodel
.control
op
.endc
.end
