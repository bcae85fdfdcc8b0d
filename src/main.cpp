// decor: the command.
#include "app/app.h"

int main(int argc, char** argv) { return decor::app::main(argc, argv); }
