* Library of the modelcard tests whose include is missing

.include "absent.spice"
