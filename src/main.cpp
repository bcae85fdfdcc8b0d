// decor: the command (architecture section 3, app/).
#include "app/app.h"

int main(int argc, char** argv) { return decor::app::main(argc, argv); }
